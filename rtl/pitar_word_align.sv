// The common block's side of word alignment. Each lane slice searches its own words for
// the marker (pitar_word_lane); here a start toggles the alignment epoch that the slices
// see, and a lane counts as locked only once it echoes that epoch. The arrivals of the
// used lanes meet in a registered tree of latest and earliest, and the decision waits
// for the tree's latency after the last lane locked. Each used lane is then sent the
// delay that brings its marker level with the latest one, and the alignment is done
// once every used lane's word shows the marker in the same cycle under the delay sent
// (each slice flags its own marker words).
//
// The tree works on each arrival's offset from the lowest used lane's. An offset that
// does not fit in a few signed bits fails at once, and the spread of the rest decides. The slices
// sit behind port registers both ways, so nothing here counts on the trip's length:
// locks are matched by epoch and aligned words by their delay echo. A lane that does
// not lock within the time-out, a spread of more than MAX_SKEW words, or no common
// marker cycle within CHECK_WORDS ends in error.
module pitar_word_align #(
  parameter int          LANES         = 18,
  parameter int          MAX_SKEW      = 3,
  parameter int          ARRIVAL_BITS  = 9,
  parameter int          TIMEOUT_WORDS = 384,
  parameter int          CHECK_WORDS   = 64,
  localparam int         SKEW_BITS     = $clog2(MAX_SKEW + 1)
) (
  input  logic                          clk_word,
  input  logic                          rstb,
  input  logic                          start,
  input  logic [LANES-1:0]              used,

  // to the slices
  output logic                          epoch,
  output logic [LANES*SKEW_BITS-1:0]    delay,

  // from the slices
  input  logic [LANES-1:0]              locked,
  input  logic [LANES-1:0]              locked_epoch,
  input  logic [LANES*ARRIVAL_BITS-1:0] arrival,
  input  logic [LANES-1:0]              marker,
  input  logic [LANES-1:0]              valid,
  input  logic [LANES*SKEW_BITS-1:0]    delay_echo,

  output logic                          done,
  output logic                          error
);

  localparam int COUNT_BITS  = $clog2(TIMEOUT_WORDS + 1);
  localparam int CHECK_BITS  = $clog2(CHECK_WORDS + 1);
  localparam int OFFSET_BITS = SKEW_BITS + 1;
  localparam logic [COUNT_BITS-1:0]   TIMEOUT = COUNT_BITS'(TIMEOUT_WORDS);
  localparam logic [CHECK_BITS-1:0]   CHECK   = CHECK_BITS'(CHECK_WORDS);
  localparam logic [OFFSET_BITS:0]    SPREAD  = (OFFSET_BITS + 1)'(MAX_SKEW);
  localparam logic signed [OFFSET_BITS-1:0] LOWEST  = {1'b1, {SKEW_BITS{1'b0}}};
  localparam logic signed [OFFSET_BITS-1:0] HIGHEST = {1'b0, {SKEW_BITS{1'b1}}};

  // arrival tree: each register level takes the latest and earliest of four below it
  localparam int TREE_LEVELS = (LANES > 4) ? ($clog2(LANES) + 1) / 2 : 1;
  localparam int TREE_LEAVES = 1 << (2 * TREE_LEVELS);
  localparam int TREE_NODES  = (TREE_LEAVES - 1) / 3;
  localparam int WAIT_BITS   = $clog2(TREE_LEVELS + 1);
  localparam logic [WAIT_BITS-1:0] TREE_LATENCY = WAIT_BITS'(TREE_LEVELS);

  typedef enum logic [2:0] {
    IDLE,
    SEARCH,
    CHECK_MARKERS,
    ALIGNED,
    FAILED
  } state_t;

  state_t                         state;
  logic [COUNT_BITS-1:0]          count;
  logic [CHECK_BITS-1:0]          check_count;
  logic [WAIT_BITS-1:0]           tree_wait;
  logic [LANES-1:0]               counted;
  logic                           all_locked;
  logic                           decide;
  logic [LANES-1:0]               marker_seen;
  logic                           all_markers;

  // offsets from the reference lane
  logic [ARRIVAL_BITS-1:0]        reference;
  logic [ARRIVAL_BITS-1:0]        difference[LANES];
  logic [ARRIVAL_BITS-OFFSET_BITS:0] sign_bits[LANES];
  logic signed [OFFSET_BITS-1:0]  offset    [LANES];
  logic [LANES-1:0]               far;

  logic signed [OFFSET_BITS-1:0]  leaf_latest  [TREE_LEAVES];
  logic signed [OFFSET_BITS-1:0]  leaf_earliest[TREE_LEAVES];
  logic                           leaf_far     [TREE_LEAVES];
  logic signed [OFFSET_BITS-1:0]  latest_node  [TREE_NODES];
  logic signed [OFFSET_BITS-1:0]  earliest_node[TREE_NODES];
  logic                           far_node     [TREE_NODES];
  logic signed [OFFSET_BITS-1:0]  latest_next  [TREE_NODES];
  logic signed [OFFSET_BITS-1:0]  earliest_next[TREE_NODES];
  logic                           far_next     [TREE_NODES];
  logic signed [OFFSET_BITS-1:0]  latest;
  logic signed [OFFSET_BITS-1:0]  earliest;
  logic signed [OFFSET_BITS:0]    spread;

  assign done  = (state == ALIGNED);
  assign error = (state == FAILED);

  // A lock from an earlier epoch still on its way back does not count.
  always_comb begin
    for (int lane = 0; lane < LANES; lane++)
      counted[lane] = used[lane] && locked[lane] && (locked_epoch[lane] == epoch);
  end

  assign all_locked = &(counted | ~used);

  // The map takes at most two bad lanes, so the lowest used lane is one of the first
  // three; with a map error the wake never gets here.
  always_comb begin
    reference = '0;
    for (int lane = ((LANES < 3) ? LANES : 3) - 1; lane >= 0; lane--) begin
      if (used[lane])
        reference = arrival[lane*ARRIVAL_BITS +: ARRIVAL_BITS];
    end

    for (int lane = 0; lane < LANES; lane++) begin
      difference[lane] = arrival[lane*ARRIVAL_BITS +: ARRIVAL_BITS] - reference;
      sign_bits[lane]  = (ARRIVAL_BITS - OFFSET_BITS + 1)'(difference[lane] >> (OFFSET_BITS - 1));
      far[lane]        = !(&sign_bits[lane]) && |sign_bits[lane];
      offset[lane]     = OFFSET_BITS'(difference[lane]);
    end
  end

  // Leaves that are not counted, and those beyond the lanes, hold the neutral values,
  // so the tree forgets every arrival of an earlier epoch.
  always_comb begin
    for (int leaf = 0; leaf < TREE_LEAVES; leaf++) begin
      if (leaf < LANES && counted[leaf % LANES]) begin
        leaf_latest[leaf]   = offset[leaf % LANES];
        leaf_earliest[leaf] = offset[leaf % LANES];
        leaf_far[leaf]      = far[leaf % LANES];
      end else begin
        leaf_latest[leaf]   = LOWEST;
        leaf_earliest[leaf] = HIGHEST;
        leaf_far[leaf]      = 1'b0;
      end
    end
  end

  // node n takes nodes 4n+1 to 4n+4, and the leaves follow the last node
  function automatic logic signed [OFFSET_BITS-1:0] child(input int index, input logic is_latest);
    if (index < TREE_NODES)
      return is_latest ? latest_node[index] : earliest_node[index];
    else
      return is_latest ? leaf_latest[index - TREE_NODES] : leaf_earliest[index - TREE_NODES];
  endfunction

  function automatic logic child_far(input int index);
    return (index < TREE_NODES) ? far_node[index] : leaf_far[index - TREE_NODES];
  endfunction

  function automatic logic signed [OFFSET_BITS-1:0] later(input logic signed [OFFSET_BITS-1:0] first,
                                                            input logic signed [OFFSET_BITS-1:0] second);
    return (first > second) ? first : second;
  endfunction

  function automatic logic signed [OFFSET_BITS-1:0] earlier(input logic signed [OFFSET_BITS-1:0] first,
                                                              input logic signed [OFFSET_BITS-1:0] second);
    return (first < second) ? first : second;
  endfunction

  always_comb begin
    for (int node = 0; node < TREE_NODES; node++) begin
      latest_next[node]   = later(later(child(4 * node + 1, 1'b1), child(4 * node + 2, 1'b1)),
                                  later(child(4 * node + 3, 1'b1), child(4 * node + 4, 1'b1)));
      earliest_next[node] = earlier(earlier(child(4 * node + 1, 1'b0), child(4 * node + 2, 1'b0)),
                                    earlier(child(4 * node + 3, 1'b0), child(4 * node + 4, 1'b0)));
      far_next[node]      = child_far(4 * node + 1) || child_far(4 * node + 2)
                         || child_far(4 * node + 3) || child_far(4 * node + 4);
    end
  end

  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb) begin
      for (int node = 0; node < TREE_NODES; node++) begin
        latest_node[node]   <= LOWEST;
        earliest_node[node] <= HIGHEST;
        far_node[node]      <= 1'b0;
      end
    end else begin
      for (int node = 0; node < TREE_NODES; node++) begin
        latest_node[node]   <= latest_next[node];
        earliest_node[node] <= earliest_next[node];
        far_node[node]      <= far_next[node];
      end
    end
  end

  assign latest   = latest_node[0];
  assign earliest = earliest_node[0];
  assign spread   = (OFFSET_BITS + 1)'(latest) - (OFFSET_BITS + 1)'(earliest);

  // The echo proves that the word left its slice under the delay sent. Words are taken
  // from the first cycle that holds the new delays, so none is judged against old ones.
  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb) begin
      marker_seen <= '0;
    end else begin
      for (int lane = 0; lane < LANES; lane++)
        marker_seen[lane] <= (state == CHECK_MARKERS) && valid[lane] && marker[lane]
                             && delay_echo[lane*SKEW_BITS +: SKEW_BITS] == delay[lane*SKEW_BITS +: SKEW_BITS];
    end
  end

  assign all_markers = &(marker_seen | ~used);

  // control
  assign decide = (state == SEARCH) && all_locked && (tree_wait == TREE_LATENCY);

  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb) begin
      state       <= IDLE;
      epoch       <= 1'b0;
      count       <= '0;
      check_count <= '0;
      tree_wait   <= '0;
      delay       <= '0;
    end else if (start) begin
      state       <= SEARCH;
      epoch       <= ~epoch;
      count       <= '0;
      check_count <= '0;
      tree_wait   <= '0;
    end else begin
      case (state)
        SEARCH: begin
          if (decide && (far_node[0] || spread > signed'(SPREAD))) begin
            state <= FAILED;
          end else if (decide) begin
            state <= CHECK_MARKERS;
            for (int lane = 0; lane < LANES; lane++)
              delay[lane*SKEW_BITS +: SKEW_BITS] <= used[lane] ? SKEW_BITS'(latest - offset[lane]) : '0;
          end else if (all_locked) begin
            tree_wait <= tree_wait + 1'b1;
          end else if (count == TIMEOUT) begin
            state <= FAILED;
          end else begin
            tree_wait <= '0;
            count     <= count + 1'b1;
          end
        end

        CHECK_MARKERS: begin
          if (all_markers)
            state <= ALIGNED;
          else if (check_count == CHECK)
            state <= FAILED;
          else
            check_count <= check_count + 1'b1;
        end

        default: ;
      endcase
    end
  end

endmodule

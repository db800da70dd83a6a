// Word alignment of the logical lanes on the framing sequence. After start each lane
// searches the 16 bit offsets across its last two words for the marker, and locks when
// the marker comes back at the same offset four words later, after at least four words
// without one. The lanes' arrivals meet in a registered tree of latest and earliest,
// and the decision waits for the tree's latency after the last lane locked. Each lane's
// words are then rotated to that offset and delayed by whole words so that all lanes'
// markers leave together; a lane that does not lock within the time-out, or a spread of
// more than MAX_SKEW words, ends in error.
//
// Start must come at least four words before the framing sequence reaches any lane,
// while the lanes still carry PRBS7 or idle words. The sequence repeats every four words,
// so only its beginning tells one repeat from the next.
module pitar_word_align #(
  parameter int          LANES         = 16,
  // no PRBS7 window at any rotation, see pitar_tx_lane
  parameter logic [15:0] MARKER        = 16'hF0C5,
  parameter int          MAX_SKEW      = 3,
  parameter int          TIMEOUT_WORDS = 64
) (
  input  logic                  clk_word,
  input  logic                  rstb,
  input  logic                  start,
  input  logic [LANES*16-1:0]   words_in,
  input  logic [LANES-1:0]      valid_in,
  output logic [LANES*16-1:0]   words_out,
  output logic                  words_valid,
  output logic                  done,
  output logic                  error
);

  localparam int COUNT_BITS = $clog2(TIMEOUT_WORDS + 1);
  localparam int SKEW_BITS  = $clog2(MAX_SKEW + 1);
  localparam logic [COUNT_BITS-1:0] TIMEOUT = COUNT_BITS'(TIMEOUT_WORDS);
  localparam logic [COUNT_BITS-1:0] REPEAT  = COUNT_BITS'(4);
  localparam logic [COUNT_BITS-1:0] SPREAD  = COUNT_BITS'(MAX_SKEW);

  // arrival tree, one register level per halving
  localparam int TREE_LEVELS = (LANES > 1) ? $clog2(LANES) : 1;
  localparam int TREE_LEAVES = 1 << TREE_LEVELS;
  localparam int TREE_NODES  = TREE_LEAVES - 1;
  localparam int WAIT_BITS   = $clog2(TREE_LEVELS + 1);
  localparam logic [WAIT_BITS-1:0] TREE_LATENCY = WAIT_BITS'(TREE_LEVELS);

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    ALIGNED,
    FAILED
  } state_t;

  state_t                state;
  logic [COUNT_BITS-1:0] count;

  // per lane search
  logic [15:0]           previous      [LANES];
  logic                  previous_valid[LANES];
  logic [31:0]           window        [LANES];
  logic                  window_valid  [LANES];
  logic                  hit           [LANES];
  logic [3:0]            hit_offset    [LANES];
  logic [2:0]            quiet         [LANES];
  logic                  candidate     [LANES];
  logic [3:0]            candidate_offset[LANES];
  logic [COUNT_BITS-1:0] candidate_count [LANES];
  logic [LANES-1:0]      locked;
  logic [3:0]            offset        [LANES];
  logic [COUNT_BITS-1:0] arrival       [LANES];

  // per lane output
  logic [15:0]           rotated       [LANES];
  logic [15:0]           delayed       [LANES][MAX_SKEW];
  logic                  rotated_valid [LANES];
  logic                  delayed_valid [LANES][MAX_SKEW];
  logic [SKEW_BITS-1:0]  delay         [LANES];
  logic [LANES-1:0]      lane_valid;

  // alignment result
  logic [COUNT_BITS-1:0] latest_node  [TREE_NODES];
  logic [COUNT_BITS-1:0] earliest_node[TREE_NODES];
  logic [COUNT_BITS-1:0] latest;
  logic [COUNT_BITS-1:0] earliest;
  logic [WAIT_BITS-1:0]  tree_wait;
  logic                  decide;

  assign done  = (state == ALIGNED);
  assign error = (state == FAILED);

  // marker search
  always_comb begin
    for (int lane = 0; lane < LANES; lane++) begin
      window[lane]       = {words_in[lane*16 +: 16], previous[lane]};
      window_valid[lane] = valid_in[lane] && previous_valid[lane];
      hit[lane]          = 1'b0;
      hit_offset[lane]   = '0;
      for (int bit_offset = 15; bit_offset >= 0; bit_offset--) begin
        if (window[lane][bit_offset +: 16] == MARKER) begin
          hit[lane]        = window_valid[lane];
          hit_offset[lane] = 4'(bit_offset);
        end
      end
    end
  end

  // Node n takes nodes 2n+1 and 2n+2; the leaves are the arrivals, with the last lane
  // repeated where the tree is wider than the lanes.
  function automatic logic [COUNT_BITS-1:0] child(input int index, input logic is_latest);
    int leaf;
    leaf = index - TREE_NODES;
    if (index < TREE_NODES)
      return is_latest ? latest_node[index] : earliest_node[index];
    else
      return arrival[(leaf < LANES) ? leaf : LANES - 1];
  endfunction

  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb) begin
      for (int node = 0; node < TREE_NODES; node++) begin
        latest_node[node]   <= '0;
        earliest_node[node] <= '0;
      end
    end else begin
      for (int node = 0; node < TREE_NODES; node++) begin
        latest_node[node]   <= (child(2 * node + 1, 1'b1) > child(2 * node + 2, 1'b1))
                               ? child(2 * node + 1, 1'b1) : child(2 * node + 2, 1'b1);
        earliest_node[node] <= (child(2 * node + 1, 1'b0) < child(2 * node + 2, 1'b0))
                               ? child(2 * node + 1, 1'b0) : child(2 * node + 2, 1'b0);
      end
    end
  end

  assign latest   = latest_node[0];
  assign earliest = earliest_node[0];

  // control
  assign decide = (state == SEARCH) && &locked && (tree_wait == TREE_LATENCY);

  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb) begin
      state     <= IDLE;
      count     <= '0;
      tree_wait <= '0;
    end else if (start) begin
      state     <= SEARCH;
      count     <= '0;
      tree_wait <= '0;
    end else if (state == SEARCH) begin
      if (decide && latest - earliest > SPREAD)
        state <= FAILED;
      else if (decide)
        state <= ALIGNED;
      else if (&locked)
        tree_wait <= tree_wait + 1'b1;
      else if (count == TIMEOUT)
        state <= FAILED;
      else
        count <= count + 1'b1;
    end
  end

  // Each lane waits for four quiet words, takes the next marker as its candidate,
  // and locks when the marker comes back at the same offset four words later.
  // Anything else in between drops the candidate.
  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb) begin
      for (int lane = 0; lane < LANES; lane++) begin
        previous[lane]         <= '0;
        previous_valid[lane]   <= 1'b0;
        quiet[lane]            <= '0;
        candidate[lane]        <= 1'b0;
        candidate_offset[lane] <= '0;
        candidate_count[lane]  <= '0;
        offset[lane]           <= '0;
        arrival[lane]          <= '0;
        delay[lane]            <= '0;
      end
      locked <= '0;
    end else begin
      for (int lane = 0; lane < LANES; lane++) begin
        previous[lane]       <= words_in[lane*16 +: 16];
        previous_valid[lane] <= valid_in[lane];

        if (start) begin
          quiet[lane]     <= '0;
          candidate[lane] <= 1'b0;
          locked[lane]    <= 1'b0;
          arrival[lane]   <= '0;
        end else if (state == SEARCH && !locked[lane]) begin
          if (!window_valid[lane]) begin
            quiet[lane]     <= '0;
            candidate[lane] <= 1'b0;
          end else if (hit[lane]) begin
            quiet[lane] <= '0;
            if (candidate[lane] && hit_offset[lane] == candidate_offset[lane]
                && count == candidate_count[lane] + REPEAT) begin
              locked[lane]  <= 1'b1;
              offset[lane]  <= candidate_offset[lane];
              arrival[lane] <= candidate_count[lane];
            end else begin
              candidate[lane]        <= (quiet[lane] == 3'd4);
              candidate_offset[lane] <= hit_offset[lane];
              candidate_count[lane]  <= count;
            end
          end else if (quiet[lane] != 3'd4) begin
            quiet[lane] <= quiet[lane] + 3'd1;
          end
        end

        if (decide)
          delay[lane] <= SKEW_BITS'(latest - arrival[lane]);
      end
    end
  end

  // rotation and deskew
  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb) begin
      for (int lane = 0; lane < LANES; lane++) begin
        rotated[lane]       <= '0;
        rotated_valid[lane] <= 1'b0;
        for (int stage = 0; stage < MAX_SKEW; stage++) begin
          delayed[lane][stage]       <= '0;
          delayed_valid[lane][stage] <= 1'b0;
        end
      end
      words_out   <= '0;
      words_valid <= 1'b0;
    end else begin
      for (int lane = 0; lane < LANES; lane++) begin
        rotated[lane]       <= window[lane][{1'b0, offset[lane]} +: 16];
        rotated_valid[lane] <= window_valid[lane];

        delayed[lane][0]       <= rotated[lane];
        delayed_valid[lane][0] <= rotated_valid[lane];
        for (int stage = 1; stage < MAX_SKEW; stage++) begin
          delayed[lane][stage]       <= delayed[lane][stage - 1];
          delayed_valid[lane][stage] <= delayed_valid[lane][stage - 1];
        end

        if (delay[lane] == '0)
          words_out[lane*16 +: 16] <= rotated[lane];
        else
          words_out[lane*16 +: 16] <= delayed[lane][delay[lane] - 1'b1];
      end

      // the delays are new in the first aligned cycle, so valid follows done by one
      words_valid <= done && &lane_valid;
    end
  end

  always_comb begin
    for (int lane = 0; lane < LANES; lane++)
      lane_valid[lane] = (delay[lane] == '0) ? rotated_valid[lane]
                                             : delayed_valid[lane][delay[lane] - 1'b1];
  end

endmodule

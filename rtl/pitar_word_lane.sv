// Word alignment of one physical lane, inside its RX slice. When the alignment epoch
// changes, the lane counts words from zero and searches the 16 bit offsets across its
// last two words for the marker; it locks when the marker comes back at the same offset
// four words later, after at least four words without one, and reports the count of the
// first of the two as its arrival. Its words always leave rotated to the offset it holds
// and delayed by the whole words that the common block's aligner sends.
//
// The epoch must change at least four words before the framing sequence reaches the
// lane, while it still carries PRBS7 or idle words. The sequence repeats every four
// words, so only its beginning tells one repeat from the next.
module pitar_word_lane #(
  // no PRBS7 window at any rotation, see pitar_tx_lane
  parameter logic [15:0] MARKER       = 16'hF0C5,
  parameter int          MAX_SKEW     = 3,
  parameter int          ARRIVAL_BITS = 9,
  localparam int         SKEW_BITS    = $clog2(MAX_SKEW + 1)
) (
  input  logic                    clk_word,
  input  logic                    rstb,

  input  logic                    epoch,
  input  logic [SKEW_BITS-1:0]    delay,

  input  logic [15:0]             word_in,
  input  logic                    valid_in,

  // all from flops; marker_out flags a word_out that is the marker
  output logic [15:0]             word_out,
  output logic                    valid_out,
  output logic                    marker_out,
  output logic [SKEW_BITS-1:0]    delay_used,
  output logic                    locked,
  output logic                    locked_epoch,
  output logic [ARRIVAL_BITS-1:0] arrival
);

  localparam logic [ARRIVAL_BITS-1:0] REPEAT = ARRIVAL_BITS'(4);
  localparam logic [ARRIVAL_BITS-1:0] LAST   = '1;

  // search
  logic                    epoch_seen;
  logic                    searching;
  logic [ARRIVAL_BITS-1:0] count;
  logic [15:0]             previous;
  logic                    previous_valid;
  logic [31:0]             window;
  logic                    window_valid;
  logic                    hit;
  logic [3:0]              hit_offset;
  logic [2:0]              quiet;
  logic                    candidate;
  logic [3:0]              candidate_offset;
  logic [ARRIVAL_BITS-1:0] candidate_count;
  logic [3:0]              offset;

  // rotation and delay
  logic [15:0]             rotated;
  logic                    rotated_valid;
  logic [15:0]             delayed      [MAX_SKEW];
  logic                    delayed_valid[MAX_SKEW];
  logic [15:0]             word_next;
  logic                    valid_next;

  // marker search over the 16 offsets, the lowest wins
  assign window       = {word_in, previous};
  assign window_valid = valid_in && previous_valid;

  always_comb begin
    hit        = 1'b0;
    hit_offset = '0;
    for (int bit_offset = 15; bit_offset >= 0; bit_offset--) begin
      if (window[bit_offset +: 16] == MARKER) begin
        hit        = window_valid;
        hit_offset = 4'(bit_offset);
      end
    end
  end

  // The lane waits for four quiet words, takes the next marker as its candidate, and
  // locks when the marker comes back at the same offset four words later. Anything else
  // in between drops the candidate. A count that runs out ends the search unlocked, so
  // no arrival can wrap.
  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb) begin
      epoch_seen       <= 1'b0;
      searching        <= 1'b0;
      count            <= '0;
      previous         <= '0;
      previous_valid   <= 1'b0;
      quiet            <= '0;
      candidate        <= 1'b0;
      candidate_offset <= '0;
      candidate_count  <= '0;
      offset           <= '0;
      locked           <= 1'b0;
      locked_epoch     <= 1'b0;
      arrival          <= '0;
    end else begin
      previous       <= word_in;
      previous_valid <= valid_in;

      if (epoch != epoch_seen) begin
        epoch_seen <= epoch;
        searching  <= 1'b1;
        count      <= '0;
        quiet      <= '0;
        candidate  <= 1'b0;
        locked     <= 1'b0;
        arrival    <= '0;
      end else if (searching) begin
        count <= count + 1'b1;
        if (count == LAST)
          searching <= 1'b0;

        if (!window_valid) begin
          quiet     <= '0;
          candidate <= 1'b0;
        end else if (hit) begin
          quiet <= '0;
          if (candidate && hit_offset == candidate_offset && count == candidate_count + REPEAT) begin
            searching    <= 1'b0;
            locked       <= 1'b1;
            locked_epoch <= epoch_seen;
            offset       <= candidate_offset;
            arrival      <= candidate_count;
          end else begin
            candidate        <= (quiet == 3'd4);
            candidate_offset <= hit_offset;
            candidate_count  <= count;
          end
        end else if (quiet != 3'd4) begin
          quiet <= quiet + 3'd1;
        end
      end
    end
  end

  // rotation and whole-word delay
  always_comb begin
    if (delay == '0) begin
      word_next  = rotated;
      valid_next = rotated_valid;
    end else begin
      word_next  = delayed[delay - 1'b1];
      valid_next = delayed_valid[delay - 1'b1];
    end
  end

  always_ff @(posedge clk_word or negedge rstb) begin
    if (!rstb) begin
      rotated       <= '0;
      rotated_valid <= 1'b0;
      for (int stage = 0; stage < MAX_SKEW; stage++) begin
        delayed[stage]       <= '0;
        delayed_valid[stage] <= 1'b0;
      end
      word_out   <= '0;
      valid_out  <= 1'b0;
      marker_out <= 1'b0;
      delay_used <= '0;
    end else begin
      rotated       <= window[{1'b0, offset} +: 16];
      rotated_valid <= window_valid;

      delayed[0]       <= rotated;
      delayed_valid[0] <= rotated_valid;
      for (int stage = 1; stage < MAX_SKEW; stage++) begin
        delayed[stage]       <= delayed[stage - 1];
        delayed_valid[stage] <= delayed_valid[stage - 1];
      end

      // the echo goes with the word it was applied to
      delay_used <= delay;
      word_out   <= word_next;
      valid_out  <= valid_next;
      marker_out <= (word_next == MARKER);
    end
  end

endmodule

// Offset trim: a 5-bit successive approximation of the filter's offset DAC, clocked by the reference.
// A rising edge of trim_start (synchronised to ref) loads code 16 with the half step on and waits one
// settling interval, then tests bits 4 down to 0, each after its own wait of trim_wait cycles.
// Sign convention: a higher code lowers out_p - out_n, so a bit is kept while comp (out_p above out_n)
// is still high. The half step is on only while searching, so the held code rounds to the nearest step.
// The comparator is clocked only in the last two reference periods of each bit (cmp_enable), and its
// decision is taken on the falling edge that ends them and used on the next rising edge.

`timescale 1us/1ns

module offset_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim_start,
  input  logic [1:0] trim_wait,
  input  logic       comp,
  output logic [4:0] offset_code,
  output logic       half_step,
  output logic       trim_done,
  output logic       cmp_enable
);

  localparam logic [4:0] CENTRE = 5'd16;

  typedef enum logic [1:0] {IDLE, SETTLE, TEST} phase_t;

  phase_t     phase;
  logic [2:0] start_sync;
  logic [6:0] count;
  logic [2:0] bit_index;
  logic [6:0] last_count;
  logic       start_edge;
  logic       comp_held;
  logic [6:0] remaining;
  logic       decide;

  // start synchroniser
  // The stages reset high so that a request already held at reset is not taken as an edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) start_sync <= 3'b111;
    else        start_sync <= {start_sync[1:0], trim_start};

  assign start_edge = start_sync[1] & ~start_sync[2];

  // wait length, 16 to 128 cycles
  assign last_count = (7'd16 << trim_wait) - 7'd1;

  // comparator decision
  // The latch's output passes through the other state while it regenerates, just after the rising
  // edge that starts a decision; sampled on that same edge, it races the new decision.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) comp_held <= 1'b0;
    else        comp_held <= comp;

  // comparator enable
  // The enable gates the comparator's clock, so it changes on the falling edge, while clk is low.
  // It rises before the last two rising edges of a bit, which gives the preamplifiers half a period
  // to settle, and falls on the edge that takes the second decision. The comparator keeps its output
  // until the enable has fallen, so comp_held takes it on that edge. The window is decided on the
  // rising edge and only retimed on the falling one, which keeps the count logic off the half-cycle path.
  assign remaining = last_count - count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) decide <= 1'b0;
    else        decide <= !start_edge && (phase == TEST) && (remaining == 7'd3 || remaining == 7'd2);

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) cmp_enable <= 1'b0;
    else        cmp_enable <= decide;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      offset_code <= CENTRE;
      half_step   <= 1'b0;
      trim_done   <= 1'b0;
      count       <= '0;
      bit_index   <= 3'd4;
    end else if (start_edge) begin
      phase       <= SETTLE;
      offset_code <= CENTRE;
      half_step   <= 1'b1;
      trim_done   <= 1'b0;
      count       <= '0;
      bit_index   <= 3'd4;
    end else begin
      case (phase)
        SETTLE:
          if (count == last_count) begin
            phase <= TEST;
            count <= '0;
          end else begin
            count <= count + 7'd1;
          end

        TEST:
          if (count == last_count) begin
            count <= '0;
            if (!comp_held) offset_code[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              phase     <= IDLE;
              half_step <= 1'b0;
              trim_done <= 1'b1;
            end else begin
              offset_code[bit_index - 3'd1] <= 1'b1;
              bit_index <= bit_index - 3'd1;
            end
          end else begin
            count <= count + 7'd1;
          end

        default: ;
      endcase
    end

endmodule

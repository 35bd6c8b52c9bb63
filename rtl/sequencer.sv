`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_req,
    input  logic [3:0] cycles,
    output logic       tm_ofs,
    output logic       tm_inj,
    output logic       buf_en,
    output logic       ready,
    output logic [1:0] step
);

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    OFFSET = 2'd1,
    GAIN   = 2'd2,
    NORMAL = 2'd3
  } step_t;

  step_t      state, state_d;
  logic [3:0] count, count_d;
  logic [3:0] ncyc;
  logic       req_q;

  // a step lasts at least two cycles: the first after a change is discarded
  wire [3:0] ncyc_in = (cycles < 4'd2) ? 4'd2 : cycles;
  wire       start   = test_req & ~req_q;
  wire       last    = (count == ncyc - 4'd1);

  always_comb begin
    state_d = state;
    count_d = count + 4'd1;
    case (state)
      IDLE: begin
        count_d = 4'd0;
        if (start) state_d = OFFSET;
      end
      OFFSET: if (last) begin state_d = GAIN;   count_d = 4'd0; end
      GAIN:   if (last) begin state_d = NORMAL; count_d = 4'd0; end
      NORMAL: if (last) begin state_d = IDLE;   count_d = 4'd0; end
    endcase
  end

  // rst_n rises while test_req is low: each register's next value is then its reset value
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      count  <= 4'd0;
      ncyc   <= 4'd2;
      req_q  <= 1'b0;
      tm_ofs <= 1'b0;
      tm_inj <= 1'b0;
      buf_en <= 1'b0;
      ready  <= 1'b0;
      step   <= 2'd0;
    end else begin
      state  <= state_d;
      count  <= count_d;
      req_q  <= test_req;
      if (state == IDLE && start) ncyc <= ncyc_in;
      // outputs registered from the next state: they change together, on the edge that starts the cycle
      tm_ofs <= (state_d == OFFSET) || (state_d == GAIN);
      tm_inj <= (state_d == GAIN);
      buf_en <= (state_d == OFFSET) || (state_d == GAIN);
      ready  <= (state_d != IDLE) && (count_d != 4'd0);
      step   <= state_d;
    end
  end

endmodule

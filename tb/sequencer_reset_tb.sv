`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real TPER = 500.0;

  logic       clk, rst_n, test_req;
  logic [3:0] cycles;
  logic       tm_ofs, tm_inj, buf_en, ready;
  logic [1:0] step;

  sequencer dut (.*);

  int unknowns = 0;
  int checks = 0;

  // each output bit that is X or Z counts one
  task automatic look(input string when);
    logic [5:0] q;
    q = {tm_ofs, tm_inj, buf_en, ready, step};
    checks++;
    for (int i = 0; i < 6; i++)
      if (q[i] === 1'bx || q[i] === 1'bz) begin
        unknowns++;
        $display("unknown: output bit %0d of {tm_ofs, tm_inj, buf_en, ready, step} is %b %s (%0.1f ns)", 5 - i, q[i], when, $realtime);
      end
  endtask

  // the clock starts once the bench has looked at reset with the clock unknown and stopped
  logic  run_clk = 1'b0;
  string phase;
  event  read_ev;
  always begin
    wait (run_clk);
    clk = 1'b1;
    #(TPER / 2) clk = 1'b0;
    #(TPER / 2 - 1.0) ->read_ev;
    #1.0;
  end
  always @(read_ev) look(phase);

  initial begin
    // power-up: every input unknown, then reset with the clock unknown, then stopped low
    clk = 1'bx;
    rst_n = 1'bx;
    test_req = 1'bx;
    cycles = 4'bx;
    #10 rst_n = 1'b0;
    #10 look("in reset, clock unknown");
    clk = 1'b0;
    #100 look("in reset, clock low");

    // clock running, inputs still unknown
    phase = "in reset, inputs unknown";
    run_clk = 1'b1;
    repeat (3) @(read_ev);

    // the tester drives its inputs in mid-phi2, then releases reset in mid-phi1
    @(negedge clk) #150;
    test_req = 1'b0;
    cycles = 4'd2;
    phase = "in reset, inputs known";
    @(posedge clk) #100;
    rst_n = 1'b1;
    phase = "after release, idle";
    repeat (4) @(read_ev);

    // one run after release
    @(negedge clk) #150;
    test_req = 1'b1;
    phase = "after release, run";
    @(negedge clk) #150;
    test_req = 1'b0;
    repeat (9) @(read_ev);

    #0.1;
    $display("sequencer reset test: %0d checks of 6 outputs", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

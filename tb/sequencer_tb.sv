`timescale 1ns / 1ps

module sequencer_tb;

  localparam real TPER = 500.0;
  localparam int  GAIN = 8;
  localparam int  INJ_UV = 150000;

  logic       clk, rst_n, test_req;
  logic [3:0] cycles;
  logic       tm_ofs, tm_inj, buf_en, ready;
  logic [1:0] step;
  int         vin_uv, vos_uv, out_uv, tout_uv;

  sequencer dut (.*);
  channel_model chan (.*);

  int failures = 0;
  int checks = 0;
  int cyc_no = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail: %s (cycle %0d, %0.1f ns)", what, cyc_no, $realtime);
    end
  endtask

  // CLK high (phi1) first; the tester reads 1 ns before each rise, at the end of phi2
  event read_ev;
  initial begin
    clk = 1'b1;
    forever begin
      #(TPER / 2) clk = 1'b0;
      #(TPER / 2 - 1.0) ->read_ev;
      #1.0 clk = 1'b1;
      cyc_no++;
    end
  end

  // the tester's record of each run
  int n_cyc[4], n_ready[4], entries[4], first[4];
  int ofs_rd;
  logic [1:0] step_prev = 2'd0;

  task automatic clear_record;
    for (int s = 0; s < 4; s++) begin
      n_cyc[s] = 0; n_ready[s] = 0; entries[s] = 0; first[s] = -1;
    end
    ofs_rd = 0;
  endtask

  function automatic logic [2:0] mode_of(input logic [1:0] s);
    case (s)
      2'd1: return 3'b101;
      2'd2: return 3'b111;
      default: return 3'b000;
    endcase
  endfunction

  always @(read_ev) begin
    // reduction xor, not $isunknown, which Icarus 13 gets wrong on a concatenation
    check((^{tm_ofs, tm_inj, buf_en, ready, step}) !== 1'bx, $sformatf("outputs %b", {tm_ofs, tm_inj, buf_en, ready, step}));
    check({tm_ofs, tm_inj, buf_en} === mode_of(step), $sformatf("mode bits %b in step %0d", {tm_ofs, tm_inj, buf_en}, step));
    if ((^step) !== 1'bx) begin
      n_cyc[step]++;
      if (step != step_prev) begin
        entries[step]++;
        if (first[step] < 0) first[step] = cyc_no;
        check(step == step_prev + 2'd1 || step == 2'd0, $sformatf("step %0d after step %0d", step, step_prev));
      end
      if (ready === 1'b1)
        case (step)
          2'd0: check(1'b0, "ready while idle");
          2'd1: begin
            check(tout_uv == GAIN * vos_uv, $sformatf("OFFSET reading %0d uV, offset %0d uV", tout_uv, GAIN * vos_uv));
            ofs_rd = tout_uv;
            n_ready[1]++;
          end
          2'd2: begin
            check(tout_uv - ofs_rd == INJ_UV, $sformatf("GAIN - OFFSET %0d uV", tout_uv - ofs_rd));
            n_ready[2]++;
          end
          2'd3: begin
            check(out_uv == GAIN * (vin_uv + vos_uv), $sformatf("NORMAL reading %0d uV, expected %0d uV", out_uv, GAIN * (vin_uv + vos_uv)));
            n_ready[3]++;
          end
        endcase
      step_prev = step;
    end
  end

  // the tester drives its inputs in mid-phi2, 150 ns after CLK falls
  task automatic to_drive;
    @(negedge clk);
    #150;
  endtask

  // returns just after the tester's read of the n-th cycle
  task automatic wait_cycles(input int n);
    repeat (n) @(read_ev);
    #0.1;
  endtask

  // one whole run of n cycles a step, started by a request in cycle req
  task automatic expect_run(input int n, input int req, input string name);
    for (int s = 1; s < 4; s++) begin
      check(entries[s] == 1, $sformatf("%s: step %0d entered %0d times", name, s, entries[s]));
      check(n_cyc[s] == n, $sformatf("%s: step %0d lasted %0d cycles, not %0d", name, s, n_cyc[s], n));
      check(n_ready[s] == n - 1, $sformatf("%s: step %0d ready %0d cycles, not %0d", name, s, n_ready[s], n - 1));
    end
    check(first[1] == req + 1, $sformatf("%s: OFFSET began in cycle %0d, request in cycle %0d", name, first[1], req));
    check(step === 2'd0 && ready === 1'b0, $sformatf("%s: not idle after the run", name));
  endtask

  task automatic run_test(input int cyc, input int vin, input int vos, input string name);
    int n, req;
    n = (cyc < 2) ? 2 : cyc;
    to_drive;
    clear_record;
    cycles = 4'(cyc);
    vin_uv = vin;
    vos_uv = vos;
    test_req = 1'b1;
    req = cyc_no;
    to_drive;
    test_req = 1'b0;
    wait_cycles(3 * n + 3);
    expect_run(n, req, name);
  endtask

  int req;

  initial begin
    #1 rst_n = 1'b0;
    test_req = 1'b0;
    cycles = 4'd2;
    vin_uv = 25000;
    vos_uv = 1500;
    #99 rst_n = 1'b1;
    clear_record;

    // power-up: idle
    wait_cycles(3);
    check(n_cyc[0] == 3 && entries[1] == 0, "not idle after power-up");

    // cycles a step; 0 and 1 give 2
    run_test(0, 25000, 1500, "cycles 0");
    run_test(1, -25000, -2100, "cycles 1");
    run_test(2, 25000, 377, "cycles 2");
    run_test(3, 10000, -4400, "cycles 3");
    run_test(15, -3000, 2999, "cycles 15");

    // request held high: one run only
    to_drive;
    clear_record;
    cycles = 4'd3;
    vin_uv = 25000;
    vos_uv = -800;
    test_req = 1'b1;
    req = cyc_no;
    wait_cycles(3 * 3 * 3);
    expect_run(3, req, "request held");
    to_drive;
    test_req = 1'b0;
    wait_cycles(4);
    check(entries[1] == 1, "request held: a run began when it fell");

    // request pulsed in GAIN and in NORMAL's last cycle: ignored
    to_drive;
    clear_record;
    cycles = 4'd2;
    vos_uv = 1200;
    test_req = 1'b1;
    req = cyc_no;
    to_drive;
    test_req = 1'b0;
    repeat (2) to_drive;
    test_req = 1'b1;
    to_drive;
    test_req = 1'b0;
    repeat (2) to_drive;
    test_req = 1'b1;
    to_drive;
    test_req = 1'b0;
    wait_cycles(4);
    expect_run(2, req, "request pulsed during the run");

    // cycles latched at the start
    to_drive;
    clear_record;
    cycles = 4'd3;
    vos_uv = -1900;
    test_req = 1'b1;
    req = cyc_no;
    to_drive;
    test_req = 1'b0;
    cycles = 4'd15;
    wait_cycles(3 * 3 + 3);
    expect_run(3, req, "cycles changed during the run");

    // reset in GAIN, request low: idle at once and after release
    to_drive;
    clear_record;
    cycles = 4'd4;
    test_req = 1'b1;
    to_drive;
    test_req = 1'b0;
    wait_cycles(5);
    #100 check(step === 2'd2, "reset in GAIN: not in GAIN");
    rst_n = 1'b0;
    #1 check({tm_ofs, tm_inj, buf_en, ready, step} === 6'b0, "reset in GAIN: outputs not low at once");
    wait_cycles(1);
    #100 rst_n = 1'b1;
    clear_record;
    wait_cycles(12);
    check(entries[1] == 0 && n_cyc[0] == 12, "reset in GAIN: not idle after release");
    run_test(2, 25000, 640, "after a reset");

    // reset in OFFSET with the request held; the tester drops it before the release
    to_drive;
    cycles = 4'd3;
    test_req = 1'b1;
    wait_cycles(2);
    #100 check(step === 2'd1, "reset in OFFSET: not in OFFSET");
    rst_n = 1'b0;
    wait_cycles(1);
    #100 test_req = 1'b0;
    clear_record;
    #50 rst_n = 1'b1;
    wait_cycles(4);
    check(entries[1] == 0 && n_cyc[0] == 4, "reset in OFFSET: not idle after release");
    run_test(2, 25000, 640, "after a reset in OFFSET");

    wait_cycles(2);
    $display("sequencer bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that hangs is no pass
  initial begin
    #1ms;
    $fatal(1, "sequencer bench: time-out");
  end

endmodule

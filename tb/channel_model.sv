`timescale 1ns / 1ps

// readings in uV at the channel's outputs, as the tester reads them at the end of phi2
module channel_model #(
    parameter real RETIME_NS = 8.0
) (
    input  logic clk,
    input  logic tm_ofs,
    input  logic tm_inj,
    input  logic buf_en,
    input  int   vin_uv,
    input  int   vos_uv,
    output int   out_uv,
    output int   tout_uv
);

  localparam int GAIN = 8;
  // Cinj/Cf x 0.6 V, both sides
  localparam int INJ_UV = 150000;
  // the first cycle after a mode change has not settled
  localparam int UNSETTLED_UV = 333333;
  // buffers powered down: TOUT reads nothing of the channel
  localparam int BUF_OFF_UV = -777777;

  logic [2:0] mode, mode_prev;
  int         core_uv;

  initial mode_prev = 3'b000;

  // the phase generator's retiming flops take the mode bits this long after CLK rises
  always @(posedge clk) begin
    #(RETIME_NS);
    mode = {tm_ofs, tm_inj, buf_en};
    core_uv = GAIN * ((mode[2] ? 0 : vin_uv) + vos_uv) + (mode[1] ? INJ_UV : 0);
    out_uv  = (mode === mode_prev && (^mode) !== 1'bx) ? core_uv : core_uv + UNSETTLED_UV;
    tout_uv = mode[0] ? out_uv : BUF_OFF_UV;
    mode_prev = mode;
  end

endmodule

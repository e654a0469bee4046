// tb_top: cocotb harness around ebsc_ctrl (bench only, not product RTL). The clocks are generated here
// so that Python acts once per ref4 period, not on every edge: clk (div) and ref4 run at half-periods
// that the bench sets in femtoseconds from the loop model's f_div and from the reference; clk_run = 0
// stops div (the VCO is off in standby), ref_run = 0 stops ref4 (reference absent). Both stop low.
// clk's rising edges follow the loop model's divider phase: the bench sets clk_t0 (ns), a rising edge of
// div as the model has it against ref4, and each low half ends at the first clk_t0 + n periods at least
// 2 ns ahead (so the logic's sample of ref4 at div's edge sees the model's phase).
`timescale 1ns/1fs
module tb_top;
  logic       clk = 1'b0, ref4 = 1'b0;
  logic       rst_n, dz, wake, reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic       vco_en, bias_en, cp_en, ota_en, pre_en, sel31, out_en, lock, lol, lor, cal_fail;
  integer     clk_half_fs = 8000000;
  integer     ref_half_fs = 8000000;
  logic       clk_run = 1'b1;
  logic       ref_run = 1'b1;

  real        clk_t0 = 0.0;
  real        clk_per, clk_next;
  always begin
    if (clk_run) begin
      clk = 1'b1;
      #(clk_half_fs * 1.0e-6) clk = 1'b0;
      if (clk_run) begin
        clk_per  = 2.0 * clk_half_fs * 1.0e-6;
        clk_next = clk_t0 + clk_per * $ceil(($realtime + 2.0 - clk_t0) / clk_per);
        #(clk_next - $realtime);
      end
    end else begin
      clk = 1'b0;
      @(posedge clk_run);
    end
  end
  always begin
    if (ref_run) begin
      #(ref_half_fs * 1.0e-6) ref4 = ref_run ? ~ref4 : 1'b0;
    end else begin
      ref4 = 1'b0;
      @(posedge ref_run);
    end
  end

  ebsc_ctrl u (
      .clk(clk), .rst_n(rst_n), .ref4(ref4), .dz(dz), .wake(wake),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
      .band(band), .vco_en(vco_en), .bias_en(bias_en), .cp_en(cp_en), .ota_en(ota_en),
      .pre_en(pre_en), .sel31(sel31), .out_en(out_en), .lock(lock), .lol(lol), .lor(lor),
      .cal_fail(cal_fail));
endmodule

// reset_test: ebsc_ctrl in Icarus (iverilog -g2012), checking that no output bit is unknown (x or z)
// after reset. Bench only, not product RTL.
//
// Output bits checked (24): reg_rdata[7:0], band[4:0], vco_en, bias_en, cp_en, ota_en, pre_en, sel31,
// out_en, lock, lol, lor, cal_fail. reg_rdata is read at every address 0..7 at each check instant.
// Phase 1: rst_n unknown at time 0 (power-up), low from 0.5 ns, with dz and reg_wdata unknown (x),
//   clk (16 ns) and ref4 (16.4 ns) running; checks 0.5 ns into reset (before any clock edge: the
//   asynchronous reset alone), at 100 ns in reset, then after the release at 300 ns, 1 us and 5 us
//   (dz and reg_wdata known from the release).
// Phase 2: reset again with ref4 stopped (reference absent), released, checked at 1 us and 5 us.
// Prints "unknown_bits = N" (bits found unknown at any check), "checked_bits = N" and "reset_test done".
`timescale 1ns/1ps
module reset_test;
  logic       clk = 1'b0, ref4 = 1'b0, ref_on = 1'b1;
  logic       rst_n, dz = 1'bx, wake = 1'b0, reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'hxx;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic       vco_en, bias_en, cp_en, ota_en, pre_en, sel31, out_en, lock, lol, lor, cal_fail;
  logic [23:0] bad = 24'd0;
  integer     checks = 0;

  always #8.0 clk = ~clk;
  always #8.2 ref4 = ref_on ? ~ref4 : 1'b0;

  ebsc_ctrl u (
      .clk(clk), .rst_n(rst_n), .ref4(ref4), .dz(dz), .wake(wake),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
      .band(band), .vco_en(vco_en), .bias_en(bias_en), .cp_en(cp_en), .ota_en(ota_en),
      .pre_en(pre_en), .sel31(sel31), .out_en(out_en), .lock(lock), .lol(lol), .lor(lor),
      .cal_fail(cal_fail));

  wire [15:0] flags = {band, vco_en, bias_en, cp_en, ota_en, pre_en, sel31, out_en, lock, lol, lor, cal_fail};

  task automatic check(input string when);
    integer a, k;
    logic [23:0] now;
    now = 24'd0;
    for (a = 0; a < 8; a = a + 1) begin
      reg_addr = a[2:0];
      #0.1;
      for (k = 0; k < 8; k = k + 1)
        if (reg_rdata[k] !== 1'b0 && reg_rdata[k] !== 1'b1) now[16 + k] = 1'b1;
    end
    for (k = 0; k < 16; k = k + 1)
      if (flags[k] !== 1'b0 && flags[k] !== 1'b1) now[k] = 1'b1;
    reg_addr = 3'd0;
    if (now != 24'd0) $display("unknown at %s (t = %0.1f ns): mask %b", when, $realtime, now);
    bad = bad | now;
    checks = checks + 1;
  endtask

  integer n, k2;
  initial begin
    #0.5  rst_n = 1'b0;                  // power-up: unknown, then low (an edge the flops see)
    #0.5  check("0.5 ns into reset");
    #99   check("100 ns into reset");
    #100  rst_n = 1'b1; dz = 1'b0; reg_wdata = 8'h00;
    #100  check("100 ns after release");
    #700  check("1 us");
    #4000 check("5 us");
    // phase 2: reference absent
    rst_n = 1'b0; ref_on = 1'b0;
    #200  rst_n = 1'b1;
    #1000 check("1 us after release, ref4 stopped");
    #4000 check("5 us after release, ref4 stopped");
    n = 0;
    for (k2 = 0; k2 < 24; k2 = k2 + 1) n = n + bad[k2];
    $display("checks = %0d", checks);
    $display("unknown_bits = %0d", n);
    $display("checked_bits = %0d", 24);
    $display("reset_test done");
    $finish;
  end
endmodule

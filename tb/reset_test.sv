// reset_test: ebsc_ctrl in Icarus (iverilog -g2012), checking that no output bit is unknown (x or z)
// after reset. Bench only, not product RTL.
//
// Output bits checked (24): reg_rdata[7:0], band[4:0], vco_en, bias_en, cp_en, ota_en, pre_en, sel31,
// out_en, lock, lol, lor, cal_fail. reg_rdata is read at every address 0..7 at each check instant.
// Phase 1: rst_n unknown at time 0 (power-up), low from 0.5 ns, with dz, reg_wdata, wake and reg_we unknown
//   (x), and wake and reg_we toggling through x, 0 and 1 every 7 ns and 11 ns while the reset is held
//   (the reset must dominate the asynchronous set of en_q and any write); clk (16 ns) and ref4 (16.4 ns)
//   run. Checks 0.5 ns into reset (before any clock edge: the asynchronous reset alone), then every 10 ns
//   through the reset, then after the release (inputs known from it) every 40 ns for 6 us, through a
//   sequence of register writes and a wake: CTRL = 0x01 (standby), wake pulses, MBAND, CTRL = 0x10
//   (manual band), STATUS = 0x02 (clear lol), CTRL = 0x03 (standby with sel31), a wake, CTRL = 0x0c
//   (force search, out_en).
// Phase 2: reset again with ref4 stopped (reference absent), released, checked every 40 ns for 5 us.
// Prints "unknown_bits = N" (bits found unknown at any check), "checked_bits = N" and "reset_test done".
`timescale 1ns/1ps
module reset_test;
  logic       clk = 1'b0, ref4 = 1'b0, ref_on = 1'b1;
  logic       rst_n, dz = 1'bx, wake, reg_we;
  logic [2:0] reg_addr_r = 3'd0, reg_addr_w = 3'd0;
  logic       use_w = 1'b0;
  wire  [2:0] reg_addr = use_w ? reg_addr_w : reg_addr_r;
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
      reg_addr_r = a[2:0];
      #0.1;
      for (k = 0; k < 8; k = k + 1)
        if (reg_rdata[k] !== 1'b0 && reg_rdata[k] !== 1'b1) now[16 + k] = 1'b1;
    end
    for (k = 0; k < 16; k = k + 1)
      if (flags[k] !== 1'b0 && flags[k] !== 1'b1) now[k] = 1'b1;
    reg_addr_r = 3'd0;
    if (now != 24'd0) $display("unknown at %s (t = %0.1f ns): mask %b", when, $realtime, now);
    bad = bad | now;
    checks = checks + 1;
  endtask

  // register write on the falling edge of clk, as the host does (reg_we high for one rising edge)
  task automatic write(input logic [2:0] a, input logic [7:0] d);
    @(negedge clk);
    reg_addr_w = a; reg_wdata = d; reg_we = 1'b1; use_w = 1'b1;
    @(negedge clk);
    reg_we = 1'b0; use_w = 1'b0;
  endtask

  // periodic checks while `watch` is set (every `watch_ns`)
  logic   watch = 1'b0;
  real    watch_ns = 10.0;
  always begin
    #(watch_ns);
    if (watch) check("periodic");
  end

  // x, 0 and 1 on wake and reg_we while the reset is held
  logic   stir = 1'b0;
  always #7  if (stir) wake   = (wake === 1'bx) ? 1'b1 : ((wake === 1'b1) ? 1'b0 : 1'bx);
  always #11 if (stir) reg_we = (reg_we === 1'bx) ? 1'b0 : ((reg_we === 1'b0) ? 1'b1 : 1'bx);

  integer n, k2;
  initial begin
    wake = 1'bx; reg_we = 1'bx;
    #0.5  rst_n = 1'b0;                  // power-up: unknown, then low (an edge the flops see)
    #0.5  check("0.5 ns into reset");
    stir = 1'b1; watch_ns = 10.0; watch = 1'b1;
    #199  stir = 1'b0; watch = 1'b0;
    wake = 1'b0; reg_we = 1'b0;
    rst_n = 1'b1; dz = 1'b0; reg_wdata = 8'h00;
    watch_ns = 40.0; watch = 1'b1;
    #1000 write(3'd0, 8'h01);            // standby
    #500  wake = 1'b1;
    #20   wake = 1'b0;
    #800  write(3'd1, 8'h0b);            // manual band 11
    write(3'd0, 8'h10);                  // manual mode
    #300  write(3'd2, 8'h02);            // clear lol
    #300  write(3'd0, 8'h03);            // standby with sel31
    #500  wake = 1'b1;
    #300  wake = 1'b0;                   // a long wake pulse
    #800  write(3'd0, 8'h0c);            // force the search, out_en
    #1000 watch = 1'b0;
    // phase 2: reference absent
    rst_n = 1'b0; ref_on = 1'b0;
    #200  rst_n = 1'b1;
    watch = 1'b1;
    #5000 watch = 1'b0;
    n = 0;
    for (k2 = 0; k2 < 24; k2 = k2 + 1) n = n + bad[k2];
    $display("checks = %0d", checks);
    $display("unknown_bits = %0d", n);
    $display("checked_bits = %0d", 24);
    $display("reset_test done");
    $finish;
  end
endmodule

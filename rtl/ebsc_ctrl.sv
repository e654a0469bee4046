// ebsc_ctrl: control logic of ebsampleclock (synthesisable SystemVerilog, no initial blocks, no delays).
//
// Clocks. clk is div from the divider chain (62.5 MHz at lock; it stops in standby because the VCO is
// off). ref4 is the reference / 4 (62.5 MHz), asynchronous to clk. rst_n is asserted asynchronously
// and released through a two-flop synchroniser in each clock domain.
//
// ref4 domain (small, no state machine):
//   - the band-search window: a 7-bit counter that runs for exactly 128 ref4 periods (act_r high) after
//     a request (win_req, two-flop synchronised), then raises ack_r until the request drops (four-phase
//     handshake). act_r and ack_r are single flops, synchronised back into clk with two flops each.
//   - a free-running 3-bit counter whose bit 2 (a toggle every 4 ref4 periods) tells the clk domain
//     that the reference is present. A 62.5 MHz clock cannot see the edges of a 62.5 MHz signal
//     itself (the two are aligned at lock), so the clk domain watches this slow toggle instead.
//   - the lock counter: dz is synchronised with two flops on ref4 and so sampled once per ref4 cycle;
//     while armed (lk_arm, from the clk domain), 32 consecutive dz samples set lk_r, which then stays set
//     until the clk domain disarms the counter (dz no longer counts once lock is set, see TRACK).
//   - a free-running 4-bit Gray counter of ref4 cycles (gr_r), read in clk through two flops a bit (one
//     bit changes per ref4 edge, so the copy is the old or the new count): the slip monitor of TRACK.
//   - the div watchdog: bit 2 of the clk domain's free-running cycle count (a toggle every 4 clk cycles)
//     and en_q (the oscillator enabled, not in standby) are synchronised on ref4; with en_q set and no
//     change of the toggle for 128 ref4 cycles (2 us) nodiv_r is set, and it clears at the next change.
//     The clk domain can raise no flag without its clock, so a missing div (an oscillator that never
//     starts, a divider that stops) would otherwise show nothing: nodiv_r drives the cal_fail pin (ORed
//     with the band search's cal_fail), which the host reads with no clock, as STATUS needs ctrl_clk.
//
// clk domain: a state machine (code in STATUS[6:4]):
//   0 BOOT   16 clk cycles after reset for the oscillator and bias, vctrl already at the preset
//            (pre_en = 1), then SEARCH (or TRACK in manual mode).
//   1 SEARCH pre_en = 1 (vctrl held at the pump's preset), OTA and pump off. Binary search of the band
//            code from 16, one 128-cycle ref4 window per step, counting clk cycles inside the window
//            (act_r synchronised). The target count is 128 at either ratio (div = f_vco / (4 * ratio)).
//            Code 0 is the highest band: a count above 128 (VCO fast) keeps the trial bit (code goes up),
//            otherwise the bit is cleared. The first window waits 64 clk cycles for the preset to settle,
//            each new code 16. One count is 1/128 of the frequency (62.5 MHz at 8 GHz), more than a band
//            step, so after the five steps the slowest code c still fast and its slower neighbour c + 1
//            (30 and 31 at the end) are counted again over two windows each, and the one nearer 2 x 128
//            is kept (on equal counts the one that monotonic bands put nearer). Its error above TOL2
//            (an end code with the count still off, as with a reference 10 % off) sets cal_fail and
//            parks in FAIL; at code 0 with the VCO slow, and at code 31 with it fast, the bound is the
//            band's one-sided tuning headroom instead (HEAD_UP, HEAD_DN), as no neighbour lies beyond. A loss of the reference or a window that never completes (watchdog, 512
//            clk) sets cal_fail and lor (HOLD). Nine windows in all: about 22 us at 250 MHz.
//   2 TRACK  helper handover: pre_en = 0, cp_en = 1 (helper pump), ota_en = 1 (sampling loop); the
//            helper's dead zone hands over to the detector. lock is lk_r synchronised (32 consecutive
//            ref4 cycles with dz). Once lock is set the pump is off and dz no longer counts: the
//            sampling loop holds the phase, and where it holds div against ref4 is not the helper's
//            business. The hysteresis is this one and not a longer dz run for a miss because the lock
//            point lands anywhere from 0 to 125 ps inside the dead zone's edge (the sampling loop takes
//            the VCO edge nearest the handover) and the divider's delay, which the pfd sees and the
//            sampling detector does not, drifts 51-66 ps over -40 to 105 C (the divider bench at ss and ff)
//            (docs/notes/logic.md): a lock point near the edge leaves the dead zone for good as the die
//            warms, with the loop still locked. Any rule that reads a lasting dz-low as a miss would then
//            flag a locked loop and switch the pump on against it (its 1 pC a ref4 cycle outpulls the
//            OTA's 13 uA, so the loop slips a VCO cycle back inside: a phase hit at the output).
//            Loss of lock is instead a frequency slip, counted without gaps: a clk counter against the
//            ref4 Gray counter; their difference, taken when lock is set, moving by SLIP (3) div cycles
//            or more is a slip (a frequency error e slips 62.5 MHz x e cycles a second: 1 % in 4.8 us,
//            0.1 % in 48 us; a static phase offset of any size never). A slip sets lol (sticky until
//            STATUS is written with bit 1 set; there is no read strobe, so reads do not clear it), clears
//            lock, switches the pump back on and re-arms the lock counter (32 dz again). A loss of the
//            reference stops the ref4 count and so also sets lol. No lock within 1024 clk cycles (16 us)
//            runs the band search again (manual mode: sets cal_fail); a second such time-out in a row
//            (search, TRACK, time-out, search, TRACK, time-out, with no lock and no register action
//            between) parks in FAIL with cal_fail: a reference just outside the tuning range passes the
//            end code's count within a count or two and would otherwise restart the search for ever.
//   3 HOLD   loss of reference (no toggle of the ref4 presence bit for 64 clk cycles): lor = 1, OTA
//            tristated (ota_en = 0), pump off, preset off: vctrl holds on the loop filter (holdover).
//            After 16 presence toggles without a time-out the reference counts as back: CHECK.
//   4 CHECK  one window with vctrl still held (OTA and pump off): |count - 128| <= TOL hands back to
//            the helper and the detector (TRACK, relock with the held band); otherwise the hold drifted
//            out of the band and the band search runs (SEARCH).
//   5 STBY   entered by writing CTRL bit 0. vco_en = bias_en = 0 (the flop en_q is cleared), every other
//            enable low, band code kept. clk stops. wake sets en_q asynchronously (asynchronous set of a
//            flop, no clock needed), the oscillator starts, clk returns, and en_q (synchronised) moves the
//            state machine on.
//   6 WAKE   8 clk cycles (128 ns: clk itself shows that the oscillator and dividers run; the bias
//            settles), then, if the band was calibrated (or manual), the divider's phase is brought to
//            ref4 (ALIGN, below) and the state moves to TRACK with the held band (no band search);
//            else SEARCH (standby entered during a search).
//            ALIGN (inside WAKE, OTA on, pump off): the VCO restarts with the band and vctrl held, so its
//            frequency is right, but the divider restarts at an arbitrary phase against ref4 (up to a
//            whole div period, 124-128 VCO cycles). The helper alone would slew that phase through the
//            filter's C1 and leave a frequency error that takes it microseconds to undo
//            (docs/notes/model.md, section 12). Instead the divider itself is stepped: sel31 is inverted
//            for one clk cycle, from a rising edge of div, so that one div period is 4 VCO cycles shorter
//            (ratio 32: /124 once) or longer (ratio 31: /128 once), the VCO untouched. The tspcdiv takes
//            its mode in the second half of a div period (div low) and counts it in the next period: a
//            step set at div edge k moves edge k + 2 and all after it; sel31 changes while div is high,
//            where it has no effect, so no count is cut (transistor runs of the divider chain,
//            docs/notes/model.md section 12). ref4 is sampled at each rising edge of clk (two flops,
//            ph1/ph2): 1 when ref4 rose within the half period before div's edge, so the bit tells on
//            which half of the period div lies. The steps move div towards ref4's edge from one side: at
//            ratio 32 (steps make div earlier) the near half is ph = 1, at ratio 31 ph = 0. In the far
//            half a step every clk cycle; in the near half one every second cycle. A decision sees the
//            steps made up to four cycles before it (two cycles to the moved edge, two flops), so exactly
//            one near-half step is still unseen at each decision. ALIGN ends at the first decision that
//            sees dz = 1 (dzc: dz sampled at clk; the pfd changes dz half a period away from div's rising
//            edge) or sees ref4's edge passed (ph2); the unseen step has by then carried div one step, 4
//            VCO cycles, beyond: div has then certainly passed the pfd's zero if the ref4 sample's skew
//            against the pfd is under one step (0.5 ns), and only past that zero in the direction of the
//            steps does the pfd read the phase the short way (its reading keeps a whole-cycle memory). A
//            crossing seen within ALIGN_EARLY near-half steps of a start in the near half is not trusted
//            (div may have restarted just past the pfd's zero): the steps go on round the whole period.
//            At most 127 clk (time-out), then TRACK in any case; without a round at most about 55 clk
//            (0.9 us: 16 + 3 far-half steps, 17 near-half steps two clk apart); the helper then pulls
//            in the last 0-8 VCO cycles.
//   7 FAIL   band search or the handover after it failed twice: vctrl at the preset, OTA and pump off, cal_fail = 1, until a register
//            action (force search, ratio change, manual band) or a loss of reference.
//
// Registers (reg_addr; writes on clk when reg_we = 1, ignored in standby; reads are combinational):
//   0 CTRL   rw  [0] standby request (reads 1 in standby) [1] sel31 [2] out_en request
//                [3] force band search (write 1, reads 0) [4] manual band mode
//                A change of sel31 or of the manual bit, or bit 3, restarts the band search (or, in
//                manual mode, the handover with the manual band). Writing only out_en leaves the loop alone.
//   1 MBAND  rw  [4:0] manual band code; a write in manual mode applies it and hands over again.
//   2 STATUS r   [0] lock [1] lol [2] lor [3] cal_fail (the search's; the pin also carries nodiv_r)
//                [6:4] state; write [1] = 1 clears lol.
//   3 BAND   r   [4:0] band code now on the oscillator.
//   4 COUNT  r   clk cycles counted in the last completed window.
//   5..7     r   0.
//
// A standby write (bit 0 set) takes the other CTRL bits as well; if it changes sel31 or the manual bit, or
// sets bit 3, the held band is not relocked on after the wake: the band search runs (in manual mode the
// manual band is handed over), as the same change written outside standby would do.
// out_en follows the CTRL request except in standby (the output buffer retimes it). A wake held high
// keeps en_q set, so a standby request then only passes through STBY and relocks.
module ebsc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ref4,
    input  logic       dz,
    input  logic       wake,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [4:0] band,
    output logic       vco_en,
    output logic       bias_en,
    output logic       cp_en,
    output logic       ota_en,
    output logic       pre_en,
    output logic       sel31,
    output logic       out_en,
    output logic       lock,
    output logic       lol,
    output logic       lor,
    output logic       cal_fail
);

  // Target count: clk cycles inside 128 ref4 periods at the wanted frequency (either ratio).
  localparam logic [7:0] TARGET = 8'd128;
  // Largest |count - 128| accepted at the end of the search and in CHECK. One count is 1/128 of the
  // frequency (62.5 MHz at 8 GHz); the count of a window carries +-1 from the two synchronisers.
  localparam logic [7:0] TOL = 8'd2;
  // The final comparison of the two candidate codes adds two windows each.
  localparam logic [8:0] TARGET2 = 9'd256;
  localparam logic [8:0] TOL2 = 9'd4;
  // At the end codes one side has no neighbouring band: the reference must lie within the band's own
  // tuning headroom from the preset, in counts of the two windows (256 at the target). The model bench's
  // measured bands (slow, tt, fast, ratios 31 and 32, 2026-12-20) give 2.63-3.24 counts above code 0
  // (vctrl from the preset to 1.0 V) and 1.78-1.94 below code 31 (down to 0.2 V): rounded down.
  localparam logic [8:0] HEAD_UP = 9'd2;
  localparam logic [8:0] HEAD_DN = 9'd1;
  localparam logic [2:0] F_PHASE = 3'd7;     // sbit in the final comparison
  localparam logic [5:0] SETTLE_END = 6'd63;  // settle counter end: 64 clk after a search starts,
                                             // 16 after a new trial code
  // ALIGN after a wake: near-half steps within which a crossing seen after a start in the near half is
  // not trusted (the first step's crossing is seen after the second step: one step covers a skew of the
  // ref4 sample against the pfd of up to 4 VCO cycles, 0.5 ns), and the time-out.
  localparam logic [1:0] ALIGN_EARLY = 2'd2;
  localparam logic [6:0] ALIGN_TO    = 7'd127;
  // Slip monitor in lock: div cycles by which clk may run ahead of or behind ref4 (since lock was set)
  // before it counts as a loss of lock. The difference reads +-1 from the synchronisers and from the
  // sample of the Gray count at div's edge, which at lock lies next to ref4's.
  localparam logic [3:0] SLIP = 4'd3;

  localparam logic [2:0] S_BOOT = 3'd0, S_SEARCH = 3'd1, S_TRACK = 3'd2, S_HOLD = 3'd3,
                         S_CHECK = 3'd4, S_STBY = 3'd5, S_WAKE = 3'd6, S_FAIL = 3'd7;
  localparam logic [1:0] W_IDLE = 2'd0, W_SETTLE = 2'd1, W_REQ = 2'd2;
  localparam logic [2:0] A_CTRL = 3'd0, A_MBAND = 3'd1, A_STATUS = 3'd2, A_BAND = 3'd3, A_COUNT = 3'd4;

  // ------------------------------------------------------------------ reset release per domain
  logic rc1, rc2, rr1, rr2;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rc2, rc1} <= 2'b00;
    else        {rc2, rc1} <= {rc1, 1'b1};
  always_ff @(posedge ref4 or negedge rst_n)
    if (!rst_n) {rr2, rr1} <= 2'b00;
    else        {rr2, rr1} <= {rr1, 1'b1};
  wire rstc_n = rc2;
  wire rstr_n = rr2;

  // ------------------------------------------------------------------ ref4 domain
  logic       win_req;            // clk domain flop
  logic       lk_arm;             // clk domain flop
  logic       req_r1, req_r2, arm_r1, arm_r2, dz_r1, dz_r2;
  logic       act_r, ack_r, lk_r;
  logic [6:0] wcnt_r;
  logic [2:0] alive_r;
  logic [4:0] lcnt_r;
  logic [3:0] rcb_r, gr_r;        // ref4 cycle count (binary) and its Gray code (a flop each)
  logic       en_r1, en_r2, dv_r1, dv_r2, dv_p, nodiv_r;
  logic [6:0] nd_cnt;
  logic       en_q;               // clk domain: the oscillator enabled (below)
  logic [3:0] ckc;                // clk domain: free-running cycle count (below)

  always_ff @(posedge ref4 or negedge rstr_n)
    if (!rstr_n) begin
      req_r1 <= 1'b0; req_r2 <= 1'b0; arm_r1 <= 1'b0; arm_r2 <= 1'b0; dz_r1 <= 1'b0; dz_r2 <= 1'b0;
      act_r <= 1'b0; ack_r <= 1'b0; wcnt_r <= 7'd0; alive_r <= 3'd0;
      lcnt_r <= 5'd0; lk_r <= 1'b0; rcb_r <= 4'd0; gr_r <= 4'd0;
      en_r1 <= 1'b0; en_r2 <= 1'b0; dv_r1 <= 1'b0; dv_r2 <= 1'b0; dv_p <= 1'b0; nodiv_r <= 1'b0; nd_cnt <= 7'd0;
    end else begin
      // div watchdog
      en_r1 <= en_q;    en_r2 <= en_r1;
      dv_r1 <= ckc[2];  dv_r2 <= dv_r1;  dv_p <= dv_r2;
      if (!en_r2 || (dv_r2 != dv_p)) begin
        nd_cnt  <= 7'd0;
        nodiv_r <= 1'b0;
      end else if (nd_cnt != 7'd127) begin
        nd_cnt  <= nd_cnt + 7'd1;
      end else begin
        nodiv_r <= 1'b1;
      end
      req_r1 <= win_req; req_r2 <= req_r1;
      arm_r1 <= lk_arm;  arm_r2 <= arm_r1;
      dz_r1  <= dz;      dz_r2  <= dz_r1;
      alive_r <= alive_r + 3'd1;
      rcb_r   <= rcb_r + 4'd1;
      gr_r    <= (rcb_r + 4'd1) ^ ((rcb_r + 4'd1) >> 1);
      // window: act_r high for exactly 128 ref4 periods
      if (act_r) begin
        wcnt_r <= wcnt_r + 7'd1;
        if (wcnt_r == 7'd127) begin
          act_r <= 1'b0;
          ack_r <= 1'b1;
        end
      end else if (ack_r) begin
        if (!req_r2) ack_r <= 1'b0;
      end else if (req_r2) begin
        act_r  <= 1'b1;
        wcnt_r <= 7'd0;
      end
      // lock: 32 consecutive dz samples; once set, held while armed
      if (!arm_r2) begin
        lcnt_r <= 5'd0;
        lk_r   <= 1'b0;
      end else if (!lk_r) begin
        if (!dz_r2)                lcnt_r <= 5'd0;
        else if (lcnt_r == 5'd31)  lk_r   <= 1'b1;
        else                       lcnt_r <= lcnt_r + 5'd1;
      end
    end

  // ------------------------------------------------------------------ synchronisers into clk
  logic act_s1, act_s, ack_s1, ack_s, alv_s1, alv_s, alv_p, lk_s1, lk_s;
  logic [3:0] gr_s1, gr_s;
  always_ff @(posedge clk or negedge rstc_n)
    if (!rstc_n) begin
      act_s1 <= 1'b0; act_s <= 1'b0; ack_s1 <= 1'b0; ack_s <= 1'b0;
      alv_s1 <= 1'b0; alv_s <= 1'b0; alv_p <= 1'b0;
      lk_s1 <= 1'b0; lk_s <= 1'b0; gr_s1 <= 4'd0; gr_s <= 4'd0;
    end else begin
      act_s1 <= act_r;      act_s <= act_s1;
      ack_s1 <= ack_r;      ack_s <= ack_s1;
      alv_s1 <= alive_r[2]; alv_s <= alv_s1; alv_p <= alv_s;
      lk_s1  <= lk_r;       lk_s  <= lk_s1;
      gr_s1  <= gr_r;       gr_s  <= gr_s1;
    end
  wire tog  = alv_s ^ alv_p;   // the reference is alive
  // the ref4 count back from Gray code
  wire [3:0] rcnt_s = {gr_s[3], gr_s[3] ^ gr_s[2], gr_s[3] ^ gr_s[2] ^ gr_s[1], gr_s[3] ^ gr_s[2] ^ gr_s[1] ^ gr_s[0]};

  // ------------------------------------------------------------------ standby enable (async set by wake)
  logic       en_s1, en_s2;
  logic       go_sby;
  logic [2:0] state, nstate;
  wire        en_set_n = rst_n & ~wake;
  always_ff @(posedge clk or negedge en_set_n)
    if (!en_set_n)   en_q <= 1'b1;
    else if (go_sby) en_q <= 1'b0;
  always_ff @(posedge clk or negedge rstc_n)
    if (!rstc_n) begin
      en_s1 <= 1'b1; en_s2 <= 1'b1;
    end else if (go_sby) begin
      en_s1 <= 1'b0; en_s2 <= 1'b0;
    end else begin
      en_s1 <= en_q; en_s2 <= en_s1;
    end
  assign vco_en  = en_q;
  assign bias_en = en_q;

  // ------------------------------------------------------------------ clk-domain registers
  logic [4:0] code_q, lo_code, mband_q;
  logic [7:0] ccnt, last_cnt;
  logic [8:0] acc_lo, acc_hi;
  logic [2:0] sbit;
  logic [1:0] fidx;
  logic [1:0] we_st;
  logic [5:0] we_cnt;
  logic [3:0] gen_cnt, rcnt, arm_hold;
  logic [8:0] wdog;
  logic [9:0] lt;
  logic [6:0] lto;
  logic [3:0] d0;                 // the clk count's difference to the ref4 count when lock was set
  logic       seen, sel31_q, oen_q, man_q, cal_ok, lol_q, lor_q, cal_fail_q, lock_q;
  logic       pre_q, cp_q, ota_q, oute_q;
  logic       hov_fail;          // a handover has timed out since the last lock or register action
  logic       wk_redo;           // the standby write changed sel31 or the manual bit, or forced a search

  // window engine events
  wire win_end = (we_st == W_REQ) && seen && !act_s;
  wire win_to  = (we_st == W_REQ) && (wdog == 9'd511);

  // count against the target
  wire       fast = ccnt > TARGET;
  wire [7:0] aerr = fast ? (ccnt - TARGET) : (TARGET - ccnt);
  wire [4:0] bitm = 5'd1 << sbit;
  wire [4:0] kept = fast ? code_q : (code_q & ~bitm);
  wire       sar  = (sbit != F_PHASE);
  // final comparison: two windows on each of lo_code and lo_code + 1, against 2 x 128
  wire [8:0] acc_hi_f = acc_hi + {1'b0, ccnt};
  wire [8:0] e_lo = (acc_lo > TARGET2) ? (acc_lo - TARGET2) : (TARGET2 - acc_lo);
  wire [8:0] e_hi = (acc_hi_f > TARGET2) ? (acc_hi_f - TARGET2) : (TARGET2 - acc_hi_f);
  // on equal errors both codes sit on one side of the target (the bands are monotonic): the one
  // nearer the target is then the slower code if both are fast, else the faster code
  wire       pick_hi = (e_hi < e_lo) || ((e_hi == e_lo) && (acc_hi_f > TARGET2));
  wire [4:0] fin_code = pick_hi ? (lo_code + 5'd1) : lo_code;
  wire [8:0] fin_err  = pick_hi ? e_hi : e_lo;
  wire [8:0] fin_acc  = pick_hi ? acc_hi_f : acc_lo;
  wire [8:0] fin_lim  = ((fin_code == 5'd0) && (fin_acc < TARGET2)) ? HEAD_UP :      // above the top band
                        ((fin_code == 5'd31) && (fin_acc > TARGET2)) ? HEAD_DN :     // below the bottom band
                        TOL2;
  wire       fin_fail = fin_err > fin_lim;
  wire       srch_last = !sar && (fidx == 2'd3);
  wire       no_settle = !sar && ((fidx == 2'd0) || (fidx == 2'd2));   // same code again

  // ALIGN (in WAKE): ref4 and dz sampled at clk, and the stepper's state
  logic       ph1, ph2, dzc;
  logic       al_near, al_odd, al_trust, al_fresh, sel_o;
  logic [1:0] al_nst;
  logic [6:0] al_to;
  wire        al_on    = (state == S_WAKE) && (gen_cnt == 4'd7) && (man_q || cal_ok);
  wire        near_v   = ~sel31_q;                 // ratio 32: steps make div earlier, near half ph = 1
  wire        ph_near  = (ph2 == near_v);
  wire        al_dec   = al_near && !al_odd;       // a near-half decision (every second cycle)
  wire        al_cross = al_dec && !dzc && !ph_near;
  wire        al_round = al_cross && !al_trust && (al_nst <= ALIGN_EARLY);
  wire        al_end   = al_on && ((al_to == ALIGN_TO) || (al_dec && dzc) || (al_fresh && dzc) ||
                                   (al_cross && !al_round));
  // a step this cycle: every cycle in the far half (the cycle that finds the near half included), at
  // each near-half decision that goes on
  wire        al_step  = al_on && !al_end && (!al_near || al_dec);
  // slip monitor: the clk count against the ref4 count, against their difference when lock was set
  wire [3:0] dnow  = ckc - rcnt_s;
  wire [3:0] dslip = dnow - d0;                          // signed, -8..7
  wire       slip  = lock_q && (dslip[3] ? ((4'd0 - dslip) >= SLIP) : (dslip >= SLIP));
  wire ref_lost = lto[6];
  wire ref_back = (state == S_HOLD) && tog && !ref_lost && (rcnt == 4'd15);
  wire lt_to    = (state == S_TRACK) && !lock_q && (lt == 10'd1023);
  wire gen_done = (state == S_WAKE) ? (gen_cnt == 4'd7) : (gen_cnt == 4'd15);

  // register writes
  wire wr      = reg_we && rstc_n && (state != S_STBY);
  wire wd_sby   = reg_wdata[0];
  wire wd_sel31 = reg_wdata[1];
  wire wd_force = reg_wdata[3];
  wire wd_man   = reg_wdata[4];
  wire wr_ctrl = wr && (reg_addr == A_CTRL);
  wire wr_mb   = wr && (reg_addr == A_MBAND);
  wire wr_st   = wr && (reg_addr == A_STATUS);
  wire ctl_chg = (wd_sel31 != sel31_q) || wd_force || (wd_man != man_q);

  logic go_search, go_manual;
  always_comb begin
    nstate    = state;
    go_search = 1'b0;
    go_manual = 1'b0;
    go_sby    = 1'b0;
    case (state)
      S_BOOT:   if (gen_done) begin
                  if (man_q) go_manual = 1'b1;
                  else       go_search = 1'b1;
                end
      S_SEARCH: if (ref_lost || win_to)       nstate = S_HOLD;
                else if (win_end && srch_last) nstate = fin_fail ? S_FAIL : S_TRACK;
      S_TRACK:  if (ref_lost)                 nstate = S_HOLD;
                else if (lt_to && !man_q) begin
                  if (hov_fail) nstate    = S_FAIL;     // the second handover in a row that timed out
                  else          go_search = 1'b1;
                end
      S_HOLD:   if (ref_back)                 nstate = S_CHECK;
      S_CHECK:  if (ref_lost || win_to)       nstate = S_HOLD;
                else if (win_end) begin
                  if ((aerr <= TOL) || man_q) nstate = S_TRACK;
                  else                        go_search = 1'b1;
                end
      S_STBY:   if (en_s2)                    nstate = S_WAKE;
      S_WAKE:   if (gen_done) begin
                  if (wk_redo && man_q)        go_manual = 1'b1;   // standby write changed the mode
                  else if (!(man_q || cal_ok)) go_search = 1'b1;
                  else if (al_end)             nstate = S_TRACK;
                end
      S_FAIL:   if (ref_lost)                 nstate = S_HOLD;
      default:                                nstate = S_BOOT;
    endcase
    if (wr_ctrl) begin
      if (wd_sby)                      go_sby    = 1'b1;
      else if (ctl_chg && wd_man)       go_manual = 1'b1;
      else if (ctl_chg)                 go_search = 1'b1;
    end else if (wr_mb && man_q) begin
      go_manual = 1'b1;
    end
    if (go_sby)         nstate = S_STBY;
    else if (go_manual) nstate = S_TRACK;
    else if (go_search) nstate = S_SEARCH;
  end

  // window engine control
  wire srch_step = (state == S_SEARCH) && (nstate == S_SEARCH) && win_end && !srch_last && !go_search;
  wire we_start  = go_search || srch_step || ((nstate == S_CHECK) && (state != S_CHECK));
  wire we_abort  = (nstate != S_SEARCH) && (nstate != S_CHECK);
  wire rearm     = ((state == S_TRACK) && go_manual) || ((state == S_TRACK) && slip);
  // lock from the next cycle on (the pump is off while it holds)
  wire lock_d    = (nstate == S_TRACK) && (state == S_TRACK) && !rearm && (arm_hold == 4'd0) && lk_s;

  always_ff @(posedge clk or negedge rstc_n)
    if (!rstc_n) begin
      state <= S_BOOT;
      code_q <= 5'd16; lo_code <= 5'd16; mband_q <= 5'd16; acc_lo <= 9'd0; acc_hi <= 9'd0;
      ccnt <= 8'd0; last_cnt <= 8'd0; sbit <= 3'd4; fidx <= 2'd0;
      we_st <= W_IDLE; we_cnt <= 6'd0; gen_cnt <= 4'd0; rcnt <= 4'd0; arm_hold <= 4'd0; wdog <= 9'd0; lt <= 10'd0;
      hov_fail <= 1'b0; wk_redo <= 1'b0; lto <= 7'd0; ckc <= 4'd0; d0 <= 4'd0; seen <= 1'b0; win_req <= 1'b0; lk_arm <= 1'b0;
      sel31_q <= 1'b0; oen_q <= 1'b0; man_q <= 1'b0; cal_ok <= 1'b0;
      lol_q <= 1'b0; lor_q <= 1'b0; cal_fail_q <= 1'b0; lock_q <= 1'b0;
      pre_q <= 1'b0; cp_q <= 1'b0; ota_q <= 1'b0; oute_q <= 1'b0;
    end else begin
      state <= nstate;

      // registers
      if (wr_ctrl) begin
        sel31_q <= reg_wdata[1];
        oen_q   <= reg_wdata[2];
        man_q   <= reg_wdata[4];
      end
      if (wr_mb) mband_q <= reg_wdata[4:0];

      // outputs, registered from the next state
      pre_q  <= (nstate == S_BOOT) || (nstate == S_SEARCH) || (nstate == S_FAIL);
      cp_q   <= (nstate == S_TRACK) && !lock_d;
      ota_q  <= (nstate == S_TRACK) || ((nstate == S_WAKE) && al_on);   // the detector holds the VCO in ALIGN
      lk_arm <= (nstate == S_TRACK) && !rearm && (arm_hold == 4'd0);
      lor_q  <= (nstate == S_HOLD);
      lock_q <= lock_d;
      ckc    <= ckc + 4'd1;
      if (lock_d && !lock_q) d0 <= dnow;   // both counts step once a cycle in lock: the difference holds
      // a new handover inside TRACK (manual band written) or a slip disarms the lock counter for 15 clk
      // cycles, long enough for the ref4 domain to see it and for a stale lk_r to clear
      if (rearm)                   arm_hold <= 4'd15;
      else if (arm_hold != 4'd0)   arm_hold <= arm_hold - 4'd1;
      oute_q <= oen_q && (nstate != S_STBY);

      // boot and wake timer
      if ((state == S_BOOT) || (state == S_WAKE)) begin
        if (!gen_done) gen_cnt <= gen_cnt + 4'd1;
      end else begin
        gen_cnt <= 4'd0;
      end

      // reference presence: clk cycles since the last toggle, toggles seen in HOLD
      if (tog || (state == S_STBY) || (state == S_WAKE)) lto <= 7'd0;
      else if (!lto[6])                                  lto <= lto + 7'd1;
      if ((state != S_HOLD) || ref_lost) rcnt <= 4'd0;
      else if (tog && (rcnt != 4'd15))   rcnt <= rcnt + 4'd1;

      // lock time-out in TRACK
      if ((state != S_TRACK) || (nstate != S_TRACK) || lock_q) lt <= 10'd0;
      else                                                   lt <= lt + 10'd1;

      // a standby write that also changes the ratio or the mode, or forces a search: the held band is not
      // the one to relock on (cal_ok cleared: the search runs after the wake; in manual mode the manual
      // band is handed over)
      if (wr_ctrl && wd_sby && ctl_chg) wk_redo <= 1'b1;
      else if (state == S_WAKE)         wk_redo <= wk_redo && !gen_done;

      // failed handovers in a row: a time-out in TRACK counts, a lock or a register action clears
      if (lock_d || (wr_ctrl && (wd_sby || ctl_chg)) || (wr_mb && man_q)) hov_fail <= 1'b0;
      else if (lt_to && !man_q)                                          hov_fail <= 1'b1;

      // loss of lock: sticky, cleared by writing STATUS bit 1
      if ((state == S_TRACK) && slip)        lol_q <= 1'b1;
      else if (wr_st && reg_wdata[1])        lol_q <= 1'b0;

      // band code, search and calibration flags
      if (go_manual) begin
        code_q     <= wr_mb ? reg_wdata[4:0] : mband_q;
        cal_ok     <= 1'b1;
        cal_fail_q <= 1'b0;
      end else if (go_search) begin
        code_q     <= 5'd16;
        sbit       <= 3'd4;
        fidx       <= 2'd0;
        cal_ok     <= 1'b0;
        cal_fail_q <= 1'b0;
      end else if (state == S_SEARCH) begin
        if (nstate == S_HOLD) begin
          cal_fail_q <= 1'b1;              // reference absent or the window never completed
        end else if (win_end) begin
          if (sar) begin
            if (sbit != 3'd0) begin
              code_q <= kept | (bitm >> 1);          // next trial bit
              sbit   <= sbit - 3'd1;
            end else begin
              // SAR done: kept is the slowest code still fast (or 0); compare it with its slower
              // neighbour (at code 31, compare 30 and 31)
              lo_code <= (kept == 5'd31) ? 5'd30 : kept;
              code_q  <= (kept == 5'd31) ? 5'd30 : kept;
              sbit    <= F_PHASE;
              fidx    <= 2'd0;
            end
          end else begin
            fidx <= fidx + 2'd1;
            case (fidx)
              2'd0: acc_lo <= {1'b0, ccnt};
              2'd1: begin
                      acc_lo <= acc_lo + {1'b0, ccnt};
                      code_q <= lo_code + 5'd1;
                    end
              2'd2: acc_hi <= {1'b0, ccnt};
              default: begin
                      acc_hi <= acc_hi_f;
                      code_q <= fin_code;
                      if (fin_fail) cal_fail_q <= 1'b1;
                      else          cal_ok     <= 1'b1;
                    end
            endcase
          end
        end
      end else if ((state == S_CHECK) && (nstate == S_TRACK)) begin
        cal_ok <= 1'b1;
      end else if (lt_to && (man_q || hov_fail)) begin
        cal_fail_q <= 1'b1;                // manual band, or the second automatic handover in a row: no lock
      end
      if (wr_ctrl && wd_sby && ctl_chg) cal_ok <= 1'b0;

      // window engine (a step of the state machine on win_end restarts or aborts it)
      if (win_end) last_cnt <= ccnt;
      if (we_start) begin
        we_st   <= W_SETTLE;
        // settle: the first trial of a search waits for the preset (its RC, about 0.3 us), a new
        // code for the bank, the same code again not at all
        we_cnt  <= (srch_step && no_settle) ? SETTLE_END : (go_search ? 6'd0 : SETTLE_END - 6'd15);
        win_req <= 1'b0;
      end else if (we_abort) begin
        we_st   <= W_IDLE;
        win_req <= 1'b0;
      end else begin
        case (we_st)
          W_SETTLE: if (we_cnt != SETTLE_END) we_cnt <= we_cnt + 6'd1;
                    else if (!ack_s && !act_s) begin
                      we_st   <= W_REQ;
                      win_req <= 1'b1;
                      ccnt    <= 8'd0;
                      seen    <= 1'b0;
                      wdog    <= 9'd0;
                    end
          W_REQ: begin
                   wdog <= wdog + 9'd1;
                   if (act_s) begin
                     seen <= 1'b1;
                     if (ccnt != 8'hff) ccnt <= ccnt + 8'd1;
                   end
                   if (win_end || win_to) begin
                     we_st   <= W_IDLE;
                     win_req <= 1'b0;
                   end
                 end
          default: we_st <= W_IDLE;
        endcase
      end
    end

  // ALIGN's flops: the samplers run whenever clk does; the stepper is cleared outside ALIGN
  always_ff @(posedge clk or negedge rstc_n)
    if (!rstc_n) begin
      ph1 <= 1'b0; ph2 <= 1'b0; dzc <= 1'b0; sel_o <= 1'b0;
      al_near <= 1'b0; al_odd <= 1'b0; al_trust <= 1'b0; al_fresh <= 1'b1; al_nst <= 2'd0; al_to <= 7'd0;
    end else begin
      ph1  <= ref4;                 // asynchronous: ph2 is its synchronised copy
      ph2  <= ph1;
      dzc  <= dz;                   // the pfd holds dz still around div's rising edge
      // the sel31 output: the register's next value, inverted for the cycle after a step (one flop, so
      // the output changes once, right after div's rising edge)
      sel_o <= (wr_ctrl ? reg_wdata[1] : sel31_q) ^ (al_step && (nstate == S_WAKE));
      if (!al_on || (nstate != S_WAKE)) begin
        al_near <= 1'b0; al_odd <= 1'b0; al_trust <= 1'b0; al_fresh <= 1'b1; al_nst <= 2'd0; al_to <= 7'd0;
      end else begin
        al_fresh <= 1'b0;
        if (al_to != ALIGN_TO) al_to <= al_to + 7'd1;
        if (!al_near) begin
          if (ph_near) begin        // the near half found: its first step now, then one every second cycle
            al_near  <= 1'b1;
            al_odd   <= 1'b1;
            al_trust <= al_trust || !al_fresh;   // entered from the far half
            al_nst   <= 2'd1;
          end
        end else if (al_odd) begin
          al_odd <= 1'b0;
        end else begin
          al_odd <= 1'b1;
          if (al_round) begin       // a crossing too near a start in the near half: round the period
            al_near  <= 1'b0;
            al_odd   <= 1'b0;
            al_trust <= 1'b1;
          end else if (al_nst != 2'd3) begin
            al_nst <= al_nst + 2'd1;
          end
        end
      end
    end

  assign band     = code_q;
  assign sel31    = sel_o;
  assign out_en   = oute_q;
  assign pre_en   = pre_q;
  assign cp_en    = cp_q;
  assign ota_en   = ota_q;
  assign lock     = lock_q;
  assign lol      = lol_q;
  assign lor      = lor_q;
  assign cal_fail = cal_fail_q | nodiv_r;   // nodiv_r: no div while the oscillator is enabled (ref4 domain)

  always_comb begin
    case (reg_addr)
      A_CTRL:   reg_rdata = {3'b000, man_q, 1'b0, oen_q, sel31_q, state == S_STBY};
      A_MBAND:  reg_rdata = {3'b000, mband_q};
      A_STATUS: reg_rdata = {1'b0, state, cal_fail_q, lor_q, lol_q, lock_q};
      A_BAND:   reg_rdata = {3'b000, code_q};
      A_COUNT:  reg_rdata = last_cnt;
      default:  reg_rdata = 8'h00;
    endcase
  end

endmodule

* ebsc_analog: every analog block of ebsampleclock wired as in the block diagram (the specification's blocks and ports),
* hand-written above the xschem leaf cells (cells/*.sch, netlisted by `make netlists`).
*
* Signal flow: ref_in -> refbuf -> ref_ck -> pulsegen -> samp/rst -> cspd (samples the tank lp/ln)
*   -> pd_p/pd_n -> ota -> vctrl (lpf) -> vco (5-bit band b0..b4) with the coil on lp/ln;
*   lp/ln -> cmldiv2 (8 -> 4 GHz) -> cmldiv2 (4 -> 2 GHz) -> tspcdiv (/32, or /31 with sel31) -> div;
*   pfd compares div with ref4 (ref/4) -> up/dn through its dead zone -> cp -> vctrl; dz to the logic;
*   lp/ln -> outbuf (enable out_en retimed at 8 GHz inside it) -> clk_p/clk_n into 100 ohm differential.
* The logic's signals are ports: rst_n (the chip's reset, which also resets refbuf's /4), b0..b4, vco_en,
* bias_en, cp_en, ota_en, pre_en (the pump's vctrl preset for band search), sel31, out_en are VDD-level
* inputs; ref4, div (the logic's clock, ctrl_clk) and dz go to the logic.
*
* Estimated wire loads of the routes between blocks are kit MIM capacitors (cap_cmim, about
* 1.5 fF/um2 plus 0.04 fF/um of edge) sized to the estimate; the tank routes lp/ln to the three
* consumers are estimated inside the vco cell. Estimates, from the expected floorplan:
*   ref_ck, samp, rst: 60 um of Metal2 each, about 6 fF;  pd_p, pd_n: 40 um, about 4 fF;
*   vctrl: 100 um, about 10 fF (the filter capacitors sit beside the vco);
*   d4, d2 (CML, differential): 50 um each side, about 5 fF;  ref4, div, dz to the pfd and the logic:
*   200 um, about 20 fF;  up, dn: 30 um, about 3 fF.

.subckt ebsc_analog VCC VDD VSS ref_in clk_p clk_n rst_n b0 b1 b2 b3 b4 vco_en bias_en cp_en ota_en pre_en
+ sel31 out_en ref4 div dz
xbias   VCC VDD VSS bias_en ib_vco ib_cspd ib_ota ib_div1 ib_div2 ib_outbuf ib_tspc ib_cp ib_pg bias
xrefbuf VDD VSS ref_in rst_n ref_ck ref4 refbuf
xpulse  VDD VSS ref_ck ib_pg samp rst pulsegen
xcspd   VCC VDD VSS lp ln samp rst ib_cspd pd_p pd_n cspd
xota    VCC VDD VSS pd_p pd_n ota_en ib_ota vctrl ota
xlpf    vctrl VSS lpf
xcoil   VCC VSS lp ln coil
xvco    VCC VDD VSS vctrl b0 b1 b2 b3 b4 vco_en ib_vco lp ln vco
xdiv1   VCC VSS lp ln ib_div1 d4_p d4_n cmldiv2
xdiv2   VCC VSS d4_p d4_n ib_div2 d2_p d2_n cmldiv2
xtspc   VDD VSS d2_p d2_n sel31 ib_tspc div tspcdiv
xpfd    VDD VSS ref4 div up dn dz pfd
xcp     VDD VSS up dn cp_en pre_en ib_cp vctrl cp
xout    VCC VDD VSS lp ln out_en ib_outbuf clk_p clk_n outbuf

* Estimated wire loads (see above).
xw_refck ref_ck VSS cap_cmim w=1.9u l=1.9u m=1
xw_samp  samp   VSS cap_cmim w=1.9u l=1.9u m=1
xw_rst   rst    VSS cap_cmim w=1.9u l=1.9u m=1
xw_pdp   pd_p   VSS cap_cmim w=1.6u l=1.6u m=1
xw_pdn   pd_n   VSS cap_cmim w=1.6u l=1.6u m=1
xw_vctrl vctrl  VSS cap_cmim w=2.5u l=2.5u m=1
xw_d4p   d4_p   VSS cap_cmim w=1.8u l=1.8u m=1
xw_d4n   d4_n   VSS cap_cmim w=1.8u l=1.8u m=1
xw_d2p   d2_p   VSS cap_cmim w=1.8u l=1.8u m=1
xw_d2n   d2_n   VSS cap_cmim w=1.8u l=1.8u m=1
xw_ref4  ref4   VSS cap_cmim w=3.6u l=3.6u m=1
xw_div   div    VSS cap_cmim w=3.6u l=3.6u m=1
xw_dz    dz     VSS cap_cmim w=3.6u l=3.6u m=1
xw_up    up     VSS cap_cmim w=1.4u l=1.4u m=1
xw_dn    dn     VSS cap_cmim w=1.4u l=1.4u m=1
.ends ebsc_analog

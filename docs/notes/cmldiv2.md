# cmldiv2: design notes

## VCE of the clock pair too close to BVCEO (first cut)
- What failed: at the fast corner (VCC 2.625 V, -40 C) with a 0.8 V diff peak input at 7.5 GHz, the worst
  collector-emitter voltage was 1.31 V, on the clock pairs of the first divider (hand run of the two-divider
  chain, schematic, ngspice, hbt_bcs/res_bcs/cap_bcs). BVCEO is 1.4-1.6 V: 0.1 V of margin.
- Cause: the clock-pair bases sat at 0.60 VCC and the 96 fF coupling capacitors passed about 0.87 of the input
  swing to them. When a clock transistor is off its collector (the common emitter of the data or cross pair
  above it) floats up towards VCC - 0.7 V while its emitter follows the other base's peak, so VCE grows with the
  bias gap VCC - vb and with the swing at the base.
- Fix: vb = 0.64 VCC (rppd divider 18k/32k) and 50 fF coupling capacitors (about 0.75 of the swing reaches the
  bases; the division margin stays large: it still divides at 0.2 V diff peak at typical). Worst VCE 1.16 V
  in the same hand run; the tail transistors keep VCE above 0.6 V.

## Operating point lost to a NaN of the self-heating network
- What failed: the chain bench (two cmldiv2 and tspcdiv) found no operating point at slow 27 C and slow 105 C
  ("The temperature limiting function received NaN", then gmin and source stepping failed), whenever tspcdiv's
  part of the deck did not converge on the first Newton run. The two cmldiv2 alone converge directly at all
  nine corner/temperature points.
- Cause: during ngspice's gmin and source stepping the kit's npn13G2 self-heating network (thermal node of the
  VBIC model) receives a NaN dissipation; it was traced to the clock-pair devices (with selft=0 on them alone the
  deck converged). A known trap of the kit (the specification's known traps, section 'IHP SG13G2').
- Fix: every npn13G2 of cmldiv2 runs with selft=0 (model attribute "npn13G2 selft=0"). The self-heating left out is
  at most about 4 K (P x rth: clock pair about 0.35 mW x 11 K/mW, tails 0.46 mW x 3.3 K/mW). The chain bench then
  finds its operating point at all nine points (hand runs, schematic).

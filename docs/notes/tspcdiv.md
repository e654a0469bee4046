# tspcdiv: design notes

## DC operating point not found (first cut, all TSPC)
- What failed: in the chain bench (two cmldiv2 and tspcdiv) ngspice's operating point failed at the typical
  corner ("Transient op failed, timestep too small", after gmin and source stepping), with "The temperature
  limiting function received NaN" from the HBTs' self-heating network. tspcdiv alone needed source stepping at
  every corner and failed it at slow, -40 C.
- Cause: the first cut used five TSPC flip-flops (prescaler and ripple counter) behind a self-biased input
  stage. At DC the clock rested at mid-rail, so every flip-flop was half on, with its odd-inversion loop
  (d = q) at high gain and dynamic nodes that only junction leakage defines. Newton did not converge directly,
  and the stepping that followed also moved the HBT blocks of the same deck into the NaN.
- Fix: (1) the second inverter of the input stage has a strong PMOS (1u/4u), so that with no input the clock
  rests low (precharge phase); (2) weak keepers (0.15u/0.5u) on the prescaler outputs q1, q2; (3) the /8 ripple
  counter (at most 500 MHz) uses static transmission-gate flip-flops, whose nodes are all driven at DC. tspcdiv
  alone then converges directly at tt, slow and fast at -40, 27 and 105 C, and the whole chain bench finds its
  operating point at all nine (at tt -40 C through gmin stepping, which succeeds).

## No clock at 2.2 GHz at the slow corner (second cut)
- What failed: with the first fix (second inverter of the input stage skewed by a 1u/4u ratio), the chain bench
  at the slow corner (ss, 1.14 V, 105 C; signoff sim divider --corner slow) gave no div edge at 8.8 GHz (2.2 GHz
  into tspcdiv): ck stayed low. A hand run showed the first inverter's output swinging only 0.40-0.79 V, and the
  skewed stage's output 0.64-1.14 V, never crossing the next threshold.
- Cause: one self-biased inverter (1u/2u) loaded by a large skewed inverter has a gain of only about 1.4 at
  2.2 GHz at the slow corner, less than the threshold offset that the skew introduced.
- Fix: a larger first stage (1.5u/3u), a second self-biased stage (1u/2u with 60 kohm feedback), and the skew moved
  one stage later and made milder (1u/1u, about 0.1 V), where the swing is several times the offset; two more
  inverters square the edge. Hand run at slow, 105 C, 8.8 GHz: ck toggles at fin/4 rail to rail; at fast, -40 C,
  7.0 GHz likewise. The chain's operating point is found at all nine corner/temperature points.

## No clock at the slow corner at -40 C (open)
- What failed: signoff sim signoff/ebsampleclock.toml divider --corner slow --at temp=-40 (ss, 1.14 V, -40 C,
  schematic): no div edge at 8.0 GHz; the run's figures are empty. A hand run at 8.0 and 8.8 GHz shows the input
  stage's second self-biased inverter swinging only about 0.6 V p-p (0.27-0.89 V) and ck not toggling.
  The same design divides at tt (27 C), slow (105 C) and fast (-40 C).
- Cause: at ss and -40 C the MOS thresholds rise, so at 1.14 V the self-biased inverters sit near threshold with
  little overdrive; their gain at 2 GHz is too small for the 0.3 V CML swing to overcome the deliberate 0.1 V
  offset of the skewed stage. Milder skew, a larger feedback resistor and a third self-biased stage were tried in
  hand runs and did not restore the clock (the third stage also lost the operating point at slow, 105 C).
- Fix (not done yet): a current-biased preamplifier whose gain does not collapse at cold ss, e.g. an NMOS
  differential pair on a mirror of ib (the 50 uA now tied off) with rppd loads, ahead of the inverters; or a
  larger CML swing at the tspcdiv input.

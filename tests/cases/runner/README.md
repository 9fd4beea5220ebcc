Inputs of `crates/napin/tests/run_end_time.rs` (the runner's end-time
check), written for napin's tests:

- `rc_end.sp`: a short RC deck (a 1 kohm, 1 pF step, `.tran 10p 10n`) that
  ngspice runs to its end; `tdr` is the 50 % to 50 % delay, about 0.69 ns.
- `fake_ngspice_stops_early.sh`: a stand-in for ngspice, not ngspice. It
  answers `-v` as ngspice-45 does; on a run it prints a log whose
  transient stopped at 5 ns of the deck's 10 ns (the runner's end
  measurement gives 5 ns) with every other measurement present, and exits
  0, as ngspice did on a direct run that stopped with "timestep too
  small".
- `fake_ngspice_no_end.sh`: likewise, but its log stops before the
  measurements are printed (only `tdr` appears, no end measurement and no
  time), and it exits 0.

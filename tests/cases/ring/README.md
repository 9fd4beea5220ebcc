# tests/cases/ring: made-up inputs for the tool checks

Written for napin's tests; nothing here was measured. The pin functions and
PAD's `three_state` in both files are copied from the kit Liberty
(`sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib`), as napin's written
libraries carry the kit cell's; the Verilog model is written from them
(test `verilog_functions` checks the copy against the kit).

| file | what it is |
|---|---|
| pad_sample.lib | MADE-UP Liberty of `sky130_fd_io__top_gpiov2`: its port list and the one OUT->PAD arc napin characterises, with invented tables (smooth made-up formulas in transition and load, rounded to 0.1 ps) and round invented pin capacitances. Used by the OpenSTA and Yosys checks (tests `tools_sta`, `tools_yosys`). |
| pad_sample_model.json | the same invented numbers as a `CellModel` in SI units (seconds, farads), read by the tests with serde. The `tools_sta` Liberty verdict compares OpenSTA's reading of pad_sample.lib with this model's tables, so the two files are checked against each other on every run. |

The ring netlist, SDF, pad model and testbench are written by napin into
each test's run folder, not kept here.

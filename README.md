# orvote

orvote is a small cell library for IHP SG13G2 built from transmission gates (TG) and complementary pass-transistor logic (CPL), aimed at radiation-tolerant state. The cells abut the kit's sg13g2_stdcell row (3.78 um high on the 0.48 um CoreSite) and use the thin-oxide devices sg13_lv_nmos and sg13_lv_pmos. The Python package `orvote` holds the layout generators and the views. The circuits follow the lecture "Transmission gate and Pass-Transistor Logic".

## Set-up

On a fresh machine with the kit under `$PDK_ROOT` (default `/opt/pdk`), two commands do everything:

    make          # venv with the pinned packages, GDS of every drawn cell, LEF, Liberty, the routed block,
                  # bench decks, standby leakage beside the kit, datasheets
    make test     # the filter at ff, or_mux2n_x1's pass level, pytest, then signoff run signoff/orvote.toml

`make` creates `.venv` from `pyproject.toml` with pip. `make test` builds first, so it also works alone, and `.ci/run` calls it. On a fresh clone with an empty HOME and two cores (pinned with taskset), `.ci/run` took 31 min 27 s on 2026-12-23, with eight cells drawn, of the 60 minutes that CI allows (19 min 47 s with seven, before or_dfftgr_x1 and the leakage bench's transient per state).

The project needs the machine's sign-off command `signoff`, together with ngspice, Magic, Netgen and KLayout, which it drives, Yosys for the kit comparison, and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) with OpenROAD and Yosys for the block, and Icarus Verilog for the block's bench. `signoff run signoff/orvote.toml` judges the library against the locked specification in `signoff/orvote.limits.toml`. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason, which is the state of the library while cells are still missing. `make test` prints the project's own open rows of that list after signoff's, and then the list of cells that leak more than their kit counterparts.

## Cells

| cell | function | state |
|---|---|---|
| or_mux2_x1 | X = S ? A1 : A0 | drawn; drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and its leakage rows pass in `make test`; [datasheet](doc/datasheets/or_mux2_x1.md) |
| or_maj3_x1 | X = maj(A,B,C), XN = !X | drawn; drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and its leakage and voter rows pass in `make test`; [datasheet](doc/datasheets/or_maj3_x1.md) |
| or_dfftg_x1 | Q = D at CK rise | drawn; drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and its leakage rows pass in `make test`; [datasheet](doc/datasheets/or_dfftg_x1.md) |
| or_tfilt_x1 | X = A, glitches up to 150 ps blocked | drawn; drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and its leakage and filter rows pass in `make test`; [datasheet](doc/datasheets/or_tfilt_x1.md) |
| or_mux2n_x1 | X = S ? A1 : A0, NMOS-only pass gates | drawn; drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and its leakage rows pass in `make test`; its pass node misses the 50 mV margin at ss, 1.08 V, -40 C (listed in `signoff/pending`); [datasheet](doc/datasheets/or_mux2n_x1.md) |
| or_xor2_x1 | X = A ^ B | drawn; drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and its leakage rows pass in `make test`; [datasheet](doc/datasheets/or_xor2_x1.md) |
| or_maj3_x2 | as or_maj3_x1, twice the output drive | drawn; drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and its leakage and voter rows pass in `make test`; 1.50 times the kit mapping's delay at tt, against an aim of 1.2 (page "Cells"); [datasheet](doc/datasheets/or_maj3_x2.md) |
| or_dfftgr_x1 | as or_dfftg_x1, Q = 0 while RN = 0 | drawn; drc, abutment, lvs, pex, lef, original, logic, liberty, arcs (recovery, removal and the RN pulse included) and its leakage rows pass in `make test`; [datasheet](doc/datasheets/or_dfftgr_x1.md) |
| or_tmrdff_x1 | Q = D at CK rise, triplicated with a voter | not drawn |
| or_errdet_x1 | X = maj(A,B,C), ERR = !(A == B == C) | not drawn |

Every input drives transistor gates only, and every output comes from a restoring inverter. In or_mux2_x1 the S, A0 and A1 inverters feed two complementary TGs, which pass the inverted data into an inner node, and the output inverter restores it. It has twelve transistors, like the kit's sg13g2_mux2_1. or_mux2n_x1 passes the inverted data through NMOS only, into an output inverter skewed to trip below the level that an NMOS passes, and a PMOS restorer lifts the inner node to VDD once the output has fallen.

The widths and areas below are those of `make` and signoff's lvs figures in the runs of 2026-12-22. Every cell uses Metal1 only, so that the router keeps every Metal2 track over it.

### or_mux2_x1

| figure | or_mux2_x1 | sg13g2_mux2_1 |
|---|---|---|
| width | 5.28 um (11 sites) | 4.80 um (10 sites) |
| area | 19.96 um2 | 18.14 um2 |
| transistors | 12 | 12 |

The TG pair swaps S and SN between its two gates, and this swap, the crossing of S and SN over the A0 inverter and the crossing of the inner node Y over the A1 inverter each need a poly and Metal1 change of layer, which costs the site over the kit's width. The kit cell has no such crossings, because it is built from two clocked inverters rather than TGs.

### or_mux2n_x1

| figure | or_mux2n_x1 | sg13g2_mux2_1 |
|---|---|---|
| width | 5.76 um (12 sites) | 4.80 um (10 sites) |
| area | 21.77 um2 | 18.14 um2 |
| transistors | 11 | 12 |

The layout is or_mux2_x1's without the TG PMOS, with the restorer in a PMOS island of its own at the right end, which costs the site over or_mux2_x1. Without a low-Vt NMOS the passed 1 sits near the output inverter's trip: at ss, 1.08 V, 125 C the inner node is 70.6 mV above it 200 ps after the worst edge, at -40 C 15.2 mV below it, against the 50 mV that the sizing rule asks (`python -m orvote.bench.passlevel`, 2026-12-22). That cold miss stays open. Its slow Liberty does not bound its delay when cold. In the pass-level run at -40 C, X takes about 1.9 ns with only one sg13g2_buf_1 input as its load. The cell is slower than the kit's mux, 622/704 ps against 262/274 ps at the reference point below, and leaks less, 188.1 pW against 252.4 pW in its worst state at tt. The documentation page "Cells", section or_mux2n_x1, gives the sizing calculation of the restorer and these runs.

### or_xor2_x1

| figure | or_xor2_x1 | sg13g2_xor2_1 |
|---|---|---|
| width | 9.60 um (20 sites) | 3.84 um (8 sites) |
| area | 36.29 um2 | 14.52 um2 |
| transistors | 14 | 10 |

The CPL module passes true and complement data on two rails, and its four pass NMOS take alternate gates A and AN along one diffusion chain, so both gate buses, both rails and both data nets have to cross it in poly and Metal1. The kit cell is a NOR and AOI pair with no such crossings. The generator, `orvote/cells/cpl.py`, takes the permutation as its parameter (AND, OR or XOR); it draws the XOR and XNOR family, in which the rails share their data nets.

### or_maj3_x1

| figure | or_maj3_x1 |
|---|---|
| width | 17.28 um (36 sites) |
| area | 65.32 um2 |
| transistors | 32 |

Each rail of the voter has four branches of two series NMOS, and every one of the sixteen branch gates, the five data nets and the two rails have to cross in poly and Metal1 alone. The branch rows sit in the NMOS row with the four gate buses above them, and each inverter's NMOS and PMOS drains are joined by a poly column under those buses, which is what makes the cell wide. Its kit comparison is kit_maj3, the kit cells that Yosys and ABC map the same function to: two sg13g2_nand2_1, one sg13g2_o21ai_1 and one sg13g2_and2_1, 32.66 um2 and 20 transistors in all.

### or_maj3_x2

| figure | or_maj3_x2 |
|---|---|
| width | 18.72 um (39 sites) |
| area | 70.76 um2 |
| transistors | 36 |

or_maj3_x1's floorplan with output inverters in two fingers and wider input, second and restorer devices. The study of where or_maj3_x1's delay goes (`python -m orvote.studies.voter_delay`) found the rising rail behind the input and second inverters to be the slow stage, so wider output inverters alone gain nothing. Sizes that reached 1.2 times the kit mapping's delay leaked more than the specification allows, so the cell is sized within its standby limit and stays 1.50 times the kit mapping at tt. The documentation page "Cells", section or_maj3_x2, gives the runs.

### or_dfftg_x1

| figure | or_dfftg_x1 | sg13g2_dfrbp_1 |
|---|---|---|
| width | 10.08 um (21 sites) | 13.92 um (29 sites) |
| area | 38.10 um2 | 52.62 um2 |
| transistors | 24 | 34 |

The kit cell also has an asynchronous reset and a QN output, which or_dfftg_x1 lacks. CKN and CKP run as two Metal1 lines through the middle of the cell, and the nets that cross them go under in poly. On the extracted cell with 5 fF on Q, clock-to-Q was 244 ps (Q rising) and 302 ps (Q falling) at tt, and 398 ps and 494 ps at ss, against 181 ps and 199 ps at tt on the CDL without wiring (one-off ngspice runs of 2026-12-22). The Liberty below gives it at the kit's reference point. The largest wiring term is 1.6 fF between the two clock lines, which switch in opposite directions.

### or_dfftgr_x1

| figure | or_dfftgr_x1 | sg13g2_dfrbp_1 |
|---|---|---|
| width | 14.88 um (31 sites) | 13.92 um (29 sites) |
| area | 56.25 um2 | 52.62 um2 |
| transistors | 33 | 34 |

or_dfftg_x1 with its loops cleared through gates: the master's forward inverter is a NOR2 on R and the slave's a NAND2 on RB, where R = !RN and RB = !R come from an inverter pair, so RN drives gates only. While RN is low, MB is held at 0 and SB at 1 whatever CK does, so Q falls in either clock phase and stays 0 after RN rises until the next CK edge. A 0.22 um NMOS on the slave node S, gated by R, clears the slave at once: without it S was cleared only through the slave's feedback TG, and an RN pulse of the least width with a CK rise inside it could leave a stored 1 in place (the design review, section "Review of or_dfftgr_x1"). The reset inverter pair and the two-input gates cost ten sites over or_dfftg_x1. The kit cell also has Q_N. In the typical Liberty at the reference point, CK to Q is 499/532 ps against the kit's 330/296 ps, and 82 to 90 ps slower than or_dfftg_x1. The NAND2's wider gates on S, MN_SC's drain on S and the NOR2's two series PMOS that drive MB are the likely cause; no run has split that delay by stage. RN to Q is 392 ps against the kit's 371 ps. Recovery and removal with 18.6 ps edges are 61 ps and 31 ps (kit 120 ps and -103 ps), and the least RN pulse, with a CK rise allowed inside it, is 186 ps (kit 112 ps). The documentation page "Cells", section or_dfftgr_x1, gives the trials, and the datasheet every figure at tt and ss.

### or_tfilt_x1

| figure | or_tfilt_x1 |
|---|---|
| width | 7.68 um (16 sites) |
| area | 29.03 um2 |
| transistors | 22 |

A glitch on A that ends before the four-inverter delay line has passed it never reaches the guard gate's output. In bisection runs of 2026-12-22 on the extracted cell with 5 fF on X, the widest glitch kept off X was 167 ps at ff, 1.32 V, -40 C with 10 ps edges (176 ps with the kit's sg13g2_buf_1 driving A), and the narrowest pulse that passed was 539 ps at ss, 1.08 V, -40 C with the buffer, against the specification's 150 ps and 600 ps. Forty mismatch samples kept both within the limits at three sigma with 5 fF on X. With 20 fF the pass figure's mean plus three sigma is about 600 ps, at the limit. The documentation page "Cells", section or_tfilt_x1, gives the sizing and these runs, which are the design's own. The specification's filter bench (below) judges the cell with the buffer on A and 10 fF on X. The kit has no cell of this function.

## Liberty

`make lib` (part of `make`) has `signoff extract` write each drawn cell's netlist to `build/extracted/`, and `python -m orvote.char` characterises those netlists with ngspice at every corner of the specification (tt: 1.2 V, 25 C; ss: 1.08 V, 125 C) into `build/lib/orvote_tt.lib` and `build/lib/orvote_ss.lib`. The two files bound timing at these corners only and are no bound below 125 C. At ss, 1.08 V, -40 C or_mux2n_x1 is several times slower than its slow Liberty, and the flip-flops need more hold with the slowest clock edge than the slow Liberty gives. There, with the index's slowest input edge (2.5074 ns), each other drawn cell is up to 0.32 ns slower than its slow Liberty, and the flip-flops' least pulses are up to 0.62 ns longer (`python -m orvote.char` on a copy of the specification with the ss corner at -40 C, 2026-12-23, in which or_mux2n_x1's run stopped because X had not settled in the characteriser's window). The decks carry the same model lines as signoff's own. Thresholds are the kit's (delay at 50 %, slew from 20 to 80 %), the input is a straight ramp, and delay, slew and power tables are 7 by 7 on the index of the kit's typical Liberty. Every output carries the table's load. A delay or slew is the largest over the side states that its `when` allows, and internal power is the mean over them. Leakage comes from a DC operating point in every input and stored state, as the power drawn from all sources. For the flip-flops setup and hold, and for or_dfftgr_x1 also the recovery and removal of RN against CK, are 2 by 2 tables on the end points of the slew index, and the least CK and RN pulses are found at both end slews. or_dfftgr_x1's RN to Q arc is the slowest of its four CK and D states at each point, and its RN pulse trials also put a CK rise inside the pulse. Each is a bisection to 1 ps in one ngspice process, bracketed around its neighbour's result and limited to 40 steps. The trial rule is in the documentation page "Cells", section "Constraints of every flip-flop". The committed `lib/` files equal the rebuilt ones (signoff's rebuilt check), and `make update-lib` copies them over and renews the specify blocks of `verilog/` from the typical Liberty.

Figures at the kit's reference point (input slew 96.6 ps, load 39 fF) from the typical Liberty of `make lib` on 2026-12-22 (or_dfftgr_x1 on 2026-12-23), beside the kit's typical Liberty. Delays are rise/fall in ps, with the slowest pin given.

| cell | slowest delay | input capacitance | leakage, mean / worst state | kit cell | its delay | its capacitance | its leakage |
|---|---|---|---|---|---|---|---|
| or_mux2_x1 | 253/260 (S, A1 to X) | 2.0 to 4.5 fF | 187 / 244 pW | sg13g2_mux2_1 | 262/274 (S to X) | 2.8 to 5.1 fF | 246 / 274 pW |
| or_mux2n_x1 | 622/704 (S to X) | 1.9 to 3.6 fF | 158 / 188 pW | sg13g2_mux2_1 | 262/274 (S to X) | 2.8 to 5.1 fF | 246 / 274 pW |
| or_xor2_x1 | 391/408 (B to X) | 1.5 to 4.7 fF | 144 / 170 pW | sg13g2_xor2_1 | 333/241 (A to X) | 5.1 to 5.7 fF | 185 / 195 pW |
| or_maj3_x2 | 500/553 (B to X, B to XN) | 2.4 to 14.7 fF | 454 / 487 pW | kit_maj3 (four cells) | no Liberty arc | | 429 / 486 pW, leakage bench |
| or_maj3_x1 | 587/732 (B to X) | 1.6 to 12.9 fF | 262 / 289 pW | kit_maj3 (four cells) | no Liberty arc | | 429 / 486 pW, leakage bench |
| or_dfftg_x1 | 409/450 (CK to Q) | 1.8 to 1.9 fF | 202 / 244 pW | sg13g2_dfrbp_1 | 330/296 (CLK to Q) | 1.6 to 5.1 fF | 567 / 652 pW |
| or_dfftgr_x1 | 499/532 (CK to Q); 392 fall (RN to Q) | 1.7 to 1.9 fF | 284 / 317 pW | sg13g2_dfrbp_1 | 330/296 (CLK to Q); 371 fall (RESET_B to Q) | 1.6 to 5.1 fF | 567 / 652 pW |
| or_tfilt_x1 | 536/533 (A to X) | 4.3 fF | 169 / 181 pW | none | | | |

or_dfftg_x1 is about 100 ps slower from clock to Q than the kit's flip-flop, whose output stage is larger, and leaks less than half as much. The B and C pins of or_maj3_x1 drive four branch gates each besides their inverter, which is why their capacitance is high.

`make lib` prints its ngspice runs per cell and corner. In the CI run of 2026-12-23 on a fresh clone, pinned to two cores (`.ci/run` under taskset), it took 796 s for the eight drawn cells with two workers:

| cell | corner | ngspice runs | analyses | simulator seconds |
|---|---|---|---|---|
| or_mux2_x1 | tt / ss | 13 / 13 | 337 / 337 | 22 / 24 |
| or_mux2n_x1 | tt / ss | 13 / 13 | 337 / 337 | 24 / 26 |
| or_xor2_x1 | tt / ss | 5 / 5 | 197 / 197 | 21 / 20 |
| or_maj3_x1 | tt / ss | 13 / 13 | 337 / 337 | 95 / 104 |
| or_maj3_x2 | tt / ss | 13 / 13 | 337 / 337 | 119 / 136 |
| or_tfilt_x1 | tt / ss | 2 / 2 | 50 / 50 | 10 / 11 |
| or_dfftg_x1, tables and leakage | tt / ss | 9 / 9 | 93 / 93 | 39 / 35 |
| or_dfftg_x1, constraint searches | tt / ss | 20 / 20 | 296 / 296 | 75 / 86 |
| or_dfftgr_x1, tables and leakage | tt / ss | 17 / 17 | 317 / 317 | 134 / 137 |
| or_dfftgr_x1, constraint searches | tt / ss | 30 / 30 | 444 / 444 | 228 / 229 |

or_dfftgr_x1's searches are recovery and removal on 2 by 2 tables, the least RN pulse at two slews (each trial ten transients: CK low, CK high and eight CK rises inside the pulse), and or_dfftg_x1's setup, hold and CK pulses with RN held high. Its runs take 728 simulator seconds, about 6 minutes of the 13 on two cores.

Against the plan's CI budget of 14 minutes for tables and 5 for searches on 2 cores, the tables of the eight cells took about 8 minutes and the searches of the two flip-flops about 5.2 minutes, so the search budget is already exceeded by about 10 s, with or_tmrdff_x1 still to come, which `signoff/pending` lists. CI as a whole stays within its 60 minutes (section Set-up).

## Benches

The specification's own benches run inside `signoff run` on the extracted netlists, and their decks are in `benches/`. The generated decks are committed with their generators, and signoff's rebuilt check holds them equal to the ones that `make benches` writes.

| bench | deck | what it prints |
|---|---|---|
| leak_CELL | `benches/leakage/CELL.sp` and one `CELL.tranKK.sp` for each state, run by `python -m orvote.standby CELL` | worst_pw and the power of every input and stored state, the power through the restorer and through the output inverters, and the average of a settled transient |
| voter_maj3_x1, voter_maj3_x2 | `benches/voter/CELL.sp`, from `python -m orvote.bench.voter` | right, the cases of 32 in which X and XN are right |
| tfilt | `benches/tfilt/or_tfilt_x1.sp` | reject_ps and pass_ps, each a bisection to 1 ps inside the deck |

The leakage bench is a command rather than a plain deck, because it also runs a copy of the extracted netlist in which the restorer and output-inverter devices draw VDD through zero-volt sources. A transient first enters each state from the opposite input levels (a flip-flop's stored value is clocked in, and a cleared state stores a 1 before RN falls) and settles for 2 us, and its last point seeds the operating point by `.nodeset`. Each state has a transient of its own: in one transient of all states, or_dfftgr_x1's four cleared states held the time step down for every state, and the run had not finished after 23 minutes. The operating point gives the figures, and the transient's 10 ns average is the second simulation that the tests compare with it.

The voter bench drives A, B and C through the kit's sg13g2_buf_1 and loads X and XN with one sg13g2_buf_1 input each. It enters the eight codes so that each follows a code of the other majority, and then strikes each input of each code with 50 fC (5 ps rise, 50 ps fall) in the direction away from its level. A pulsed case is right when X and XN stay within 10 % of the rail of the code's majority throughout where the pulse leaves the majority unchanged, and settle to it within 1 ns after the pulse in every case. Where the other two inputs differ, the pulse changes the majority, and the outputs may follow it. The filter bench drives A through sg13g2_buf_1 with 10 ps edges, takes the width at the buffer's input and puts 10 fF on X.

Results of `signoff run` on 2026-12-22 against the specification's limits:

| row | figure | limit |
|---|---|---|
| leak_or_mux2_x1_tt / _ss | 244.1 / 1438.4 pW | 350 / 1900 pW |
| leak_or_maj3_x1_tt / _ss | 288.8 / 1335.1 pW | 450 / 2700 pW |
| leak_or_dfftg_x1_tt / _ss | 243.6 / 1470.5 pW | 820 / 4000 pW |
| leak_or_tfilt_x1_tt / _ss | 181.3 / 812.8 pW | 500 / 3000 pW |
| leak_or_mux2n_x1_tt / _ss | 188.1 / 927.6 pW | 350 / 1900 pW |
| leak_or_xor2_x1_tt / _ss | 169.5 / 916.7 pW | 250 / 1600 pW |
| leak_or_maj3_x2_tt / _ss | 487.4 / 2441.8 pW | 550 / 3300 pW |
| leak_or_dfftgr_x1_tt / _ss | 317.2 / 1946.0 pW | 820 / 4000 pW |
| maj3_codes | 32 at tt and at ss | at least 32 |
| maj3_x2_codes | 32 at tt and at ss | at least 32 |
| tfilt_reject | 226 ps, the least of eight conditions (tt, 1.32 V, -40 C) | at least 150 ps |
| tfilt_pass | 544 ps, the greatest of eight conditions (ss, 1.08 V, -40 C) | at most 600 ps |

Signoff judges the filter only at tt and ss, but its delay line is shortest on fast silicon, so `make test` also runs `python -m orvote.bench.tfilt`, the same deck at ff, 1.32 V, -40 C, which fails below 150 ps. It gave 181 ps on 2026-12-22.

The specification has no row for or_mux2n_x1's pass level, so `make test` runs it as the project's own check: `python -m orvote.bench.passlevel` (`make mux2n-pass-level`) runs `benches/mux2n_pass_level/mux2n_pass_level.sp` on the extracted cell beside sg13g2_mux2_1 at ss, 1.08 V, 125 C and -40 C, prints the inner node 200 ps after each of the eight edges that move X, the output inverter's trip and both cells' delays, and fails a condition whose least margin is under 50 mV unless `signoff/pending` lists it. On 2026-12-22 the least margin was 70.6 mV at 125 C and -15.2 mV at -40 C, which is listed as `case:mux2n_cold_pass_level`.

`python -m orvote.leakage` (part of `make`) measures every drawn cell and its kit counterpart with the same leakage bench at tt and ss, writes `build/leakage/CORNER/CELL.json` and prints every TG and CPL cell whose worst state leaks more than its counterpart's. On 2026-12-23 only or_maj3_x2 did, by 1.4 pW at tt and 193 pW at ss, which `signoff/pending` lists. The worst states, in pW at tt / ss:

| cell | worst | kit counterpart | its worst |
|---|---|---|---|
| or_mux2_x1 | 244.1 / 1438.4 | sg13g2_mux2_1 | 252.4 / 1478.3 |
| or_mux2n_x1 | 188.1 / 927.6 | sg13g2_mux2_1 | 252.4 / 1478.3 |
| or_xor2_x1 | 169.5 / 916.7 | sg13g2_xor2_1 | 182.6 / 1235.1 |
| or_maj3_x1 | 288.8 / 1335.1 | kit_maj3 | 486.0 / 2248.9 |
| or_maj3_x2 | 487.4 / 2441.8 | kit_maj3 | 486.0 / 2248.9 |
| or_dfftg_x1 | 243.6 / 1470.5 | sg13g2_dfrbp_1 | 592.3 / 3137.2 |
| or_dfftgr_x1 | 317.2 / 1946.0 | sg13g2_dfrbp_1 | 592.3 / 3137.2 |

In or_maj3_x1 the restorers draw 10 to 16 % of the standby power at tt and the output inverters 23 to 28 %; at ss the output inverters' share rises to 31 to 43 %. Each datasheet in `doc/datasheets/` (`make datasheets` writes them to `build/datasheets/`, and `make update-datasheets` copies them over) gives every state, the shares, area and delay beside the kit counterpart, and a picture of the layout.

Six planted faults are tried by every `signoff run`, each a patch in `tests/faults/` that signoff applies to a copy: maj3_cut_layout (caught by lvs), dfftg_swap_d_ck (logic), dfftgr_swap_d_rn (logic), maj3_cut_both (spec:maj3_codes, 24 of 32 right), tfilt_short_delay (spec:tfilt_reject, 131 ps) and mux2n_no_restorer (spec:leak_or_mux2n_x1_tt, 1404.5 pW against 350 pW). The design review lists all eight single cuts of the voter and the check that catches each.

## Block

`make block` (part of `make`) places and routes `orvote_tmr4` with OpenROAD-flow-scripts on its ihp-sg13g2 platform, in `build/block/`, and copies the final odb, GDS and netlist to where the `[routed]` section of `signoff/orvote.toml` reads them. It then runs `python -m orvote.block`, which prints the routed instances of each orvote cell and fails when their count differs from that of the elaborated design. `block/orvote_tmr4.v` is a 4-bit register held in three copies. Each copy of each bit is a mux (load ? d : voted bit) into an or_dfftg_x1, or_mux2_x1 in copies 0 and 1 and or_mux2n_x1 in copy 2, so that the copies do not all share one mux design, and the three copies of a bit meet in a voter, whose X is the output q and whose XN is qn: or_maj3_x2 for bits 0 and 1 and or_maj3_x1 for bits 2 and 3. When load is low every copy takes the voted bit back, so an upset copy is mended at the next edge. The pins load and rst_n each pass through an or_tfilt_x1, and a flag err, an or_dfftgr_x1, is set when the copies differ at an edge and cleared by rst_n. Two or_xor2_x1 per bit compare copies 0 and 1 and copies 1 and 2, and Yosys maps their OR onto kit cells. rst_n clears err at once, but its release reaches err through a synchroniser of two more or_dfftgr_x1 (D = 1, RN from the filter), so err's reset ends two clock edges after rst_n rises and OpenSTA times it as a recovery and removal path from a flip-flop. So the block holds 8 or_mux2_x1, 4 or_mux2n_x1, 12 or_dfftg_x1, 3 or_dfftgr_x1, 2 or_maj3_x1, 2 or_maj3_x2, 8 or_xor2_x1 and 2 or_tfilt_x1.

`block/config.mk` adds the committed LEF and Liberty and the built GDS of the eight drawn cells through ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS. The platform takes its Liberty list from its typical files, so the typical Liberty also goes into ADDITIONAL_TYP_LIBS and the slow one into ADDITIONAL_SLOW_LIBS. The orvote cells are marked dont_use, so that ABC and dfflibmap map only the glue, and Yosys keeps the written instances because it reads Liberty cells as black boxes. The flow's own `make lvs` is not used: signoff's routed check runs DRC and LVS on the final GDS. `make block` starts from an empty `build/block`, because the flow keeps its KLayout technology file, with its list of LEF files, from the run before: after or_mux2n_x1 was added, a rerun merged it as an empty dummy macro, placed its flipped instances a row too low, and signoff's routed check found NWell errors and VDD shorted to VSS.

**A flow removes or_tfilt_x1 unless its instances are dont_touch.** Its Liberty function is X = A, so OpenROAD's resizer takes it for a buffer. In the first run of this block both filters were gone from the final netlist, and rst_n reached the flag's reset through a plain buffer. A run of the same configuration without the hook below logged "Removed 2 buffers" (RSZ-0026) at global placement, and `orvote.block` failed it with "or_tfilt_x1: 2 written, 0 routed". `block/keep_filters.tcl` runs after synthesis (POST_SYNTH_TCL): it joins the supply pins of every or_tfilt_x1 to VDD and VSS and then sets dont_touch on them. The supply pins must be joined first, because a dont_touch instance takes no later connection: in the second run signoff's LVS found the two filters' supplies unconnected in the netlist. Any flow that uses or_tfilt_x1 needs the same two steps.

Figures of `make block` on 2026-12-22 (OpenROAD-flow-scripts as installed, OR_SEED 1), with or_mux2n_x1, or_xor2_x1 and or_maj3_x2 in the block except where a row says otherwise:

| figure | value |
|---|---|
| flow time | 81 s on 8 cores for the whole of `make block` (the run before or_maj3_x2 joined); 52 s on 2 cores (pinned with taskset) for the flow alone, Verilog to final GDS, before the three newer cells joined the block |
| instances | 66 (41 orvote, 25 kit: glue, a tie cell, port and clock buffers), and 677 fill and decap cells (run of 2026-12-23, with or_dfftgr_x1) |
| core | 99.84 um by 94.50 um, 9,435 um2, in a 140 um by 140 um die |
| cell area and utilisation | 1,729 um2, 18 % (2026-12-23) |
| worst setup slack at tt, 5 ns clock | 2.74 ns from OpenSTA on the final odb and SPEF; worst hold slack 0.28 ns (2026-12-23) |
| worst setup and hold slack at ss | 1.92 ns and 0.48 ns, from OpenSTA on the final odb and SPEF with the slow Liberty files (2026-12-23) |
| err's reset from the synchroniser | recovery slack 4.63 ns at tt and 4.38 ns at ss, removal slack 0.28 ns and 0.48 ns (OpenSTA as above); the first synchroniser flop's recovery from the rst_n port, 3.78 ns at tt |
| routing | no DRC error left by the router, no antenna violation found by the global router |

signoff's routed check passes drc and lvs and its uses/ items for the eight drawn cells; the items of the two cells that are not drawn stay pending. It does not check the block's timing, antennas or density. `tests/test_block.py` runs the bench `tests/cases/tb_orvote_tmr4.v` in Icarus Verilog on the RTL with the orvote models and on the routed netlist with the kit's models: it upsets one copy of each of three bits in turn and checks the vote, the mending edge, err, its clear, and that err stays clear through the two edges after rst_n rises. The same bench must fail on two broken copies of the RTL.

## Layout back ends

Every cell has a generator under `orvote/cells/` that states its circuit once as a transistor table (handed to PDKMaster as a circuit) and draws it. The hand-written CDL in `cells/` is the schematic that signoff matches the layout against. The layout comes from klayout.db (`orvote.layout.kdb`) on the template that `orvote.template` reads from the kit's own cells into `template/sg13g2.toml`. Every rule value is read at run time from the kit's rule table by its rule name. The PDKMaster stack (pdkmaster, c4m-flexcell, c4m-pdk-ihpsg13g2) is tried first for each cell by `orvote.layout.flex`. `cells/backends.toml` records what it gave, and this table is generated from that file.

<!-- backends: generated by `make backends` from cells/backends.toml -->
| cell | drawn by | what the PDKMaster stack gave |
|---|---|---|
| or_mux2_x1 | klayout.db (orvote.layout.kdb) | drc: 98 violations in the kit's KLayout deck: Gat.c 12, Gat.d 1, Gat.f 2, pSD.i 6, pSD.j 3, Cnt.d 6, Cnt.f 4, Cnt.g1 5, Cnt.j 13, CntB.a 8, CntB.a1 4, CntB.b2 16, CntB.f 2, CntB.h1 4, M1.b 6, M1.c1 4, M1.e 1, LU.a 1 |
| or_maj3_x1 | klayout.db (orvote.layout.kdb) | drc: 288 violations in the kit's KLayout deck: Gat.c 32, Gat.d 2, Gat.f 21, pSD.i 9, pSD.j 21, Cnt.d 8, Cnt.f 24, Cnt.g1 17, Cnt.j 46, CntB.a 18, CntB.a1 9, CntB.b2 29, CntB.f 4, CntB.h1 8, M1.b 27, M1.c1 9, M1.e 3, LU.a 1. The stack offers Metal1 and four poly rows only, so 28 pairs of nets of the description also cross on Metal1, and its smallest device is 0.78 um wide, wider than every device of the circuit but the two 0.80 um output PMOS |
| or_dfftg_x1 | klayout.db (orvote.layout.kdb) | drc: 207 violations in the kit's KLayout deck: Gat.c 24, Gat.f 6, pSD.i 12, pSD.j 6, Cnt.d 10, Cnt.f 18, Cnt.g1 10, Cnt.j 20, CntB.a 20, CntB.a1 10, CntB.b2 30, CntB.d 4, CntB.f 4, CntB.h1 10, CntB.j 2, M1.b 10, M1.c1 10, LU.a 1. The clock lines fill the only poly rows through the middle of the flip-flop, so M and S of the description also cross other nets on Metal1, and its smallest device is 0.78 um wide, wider than every device of the circuit but the 0.80 um output PMOS |
| or_tfilt_x1 | klayout.db (orvote.layout.kdb) | drc: 173 violations in the kit's KLayout deck: Gat.c 20, pSD.i 10, Cnt.b 4, Cnt.d 6, Cnt.f 16, Cnt.g1 8, Cnt.j 12, CntB.a 20, CntB.a1 10, CntB.b2 32, CntB.f 6, CntB.h1 10, M1.b 8, M1.c1 10, LU.a 1. The nets A, AD, ZN, G3 and X of the description also cross on Metal1, and its smallest device is 0.78 um wide, wider than every device of the circuit (0.15 to 0.64 um). An earlier circuit with 0.25 um delay devices raised TypeError: ActiveColumnsCell.nmos() got an unexpected keyword argument 'l', because the stack draws every transistor at one gate length |
| or_mux2n_x1 | klayout.db (orvote.layout.kdb) | drc: 85 violations in the kit's KLayout deck: Gat.c 11, Gat.f 2, pSD.i 5, pSD.j 2, Cnt.b 4, Cnt.d 5, Cnt.f 4, Cnt.g1 5, Cnt.j 13, CntB.a 6, CntB.a1 3, CntB.b2 9, CntB.f 2, CntB.h1 3, M1.b 6, M1.c1 3, M1.e 1, LU.a 1. Its smallest device is 0.78 um wide, wider than every device of the circuit but the three 0.96 um NMOS, and asking for MP_R's 0.26 um gate length raised TypeError: ActiveColumnsCell.pmos() got an unexpected keyword argument 'l', because the stack draws every transistor at one gate length, so MP_R was drawn at 0.13 um |
| or_xor2_x1 | klayout.db (orvote.layout.kdb) | drc: 157 violations in the kit's KLayout deck: Gat.c 14, Gat.d 1, Gat.f 7, pSD.i 6, pSD.j 7, Cnt.d 3, Cnt.f 15, Cnt.g1 9, Cnt.j 14, CntB.a 14, CntB.a1 7, CntB.b2 21, CntB.d 2, CntB.f 2, CntB.h1 6, CntB.j 1, M1.b 18, M1.c1 7, M1.e 2, LU.a 1. Its smallest device is 0.78 um wide, wider than every device of the circuit but the 0.80 um output PMOS, and its cell is 12.96 um wide against 9.60 um drawn by orvote.layout.kdb |
| or_maj3_x2 | klayout.db (orvote.layout.kdb) | drc: 330 violations in the kit's KLayout deck: Gat.c 36, Gat.d 4, Gat.f 21, pSD.i 11, pSD.j 21, Cnt.d 14, Cnt.f 21, Cnt.g1 17, Cnt.j 49, CntB.a 22, CntB.a1 13, CntB.b2 39, CntB.f 6, CntB.h1 12, M1.b 27, M1.c1 13, M1.e 3, LU.a 1. The stack drew the circuit with each output inverter in two fingers, at its own sizes as for or_maj3_x1 (0.78 um, and 0.60 and 0.88 um for each output finger), since its smallest device is wider than every device of the circuit but the 0.80 um and 0.88 um PMOS |
| or_dfftgr_x1 | klayout.db (orvote.layout.kdb) | drc: 266 violations in the kit's KLayout deck: Gat.c 32, Gat.d 2, Gat.f 9, pSD.i 16, pSD.j 9, Cnt.b 4, Cnt.d 8, Cnt.f 20, Cnt.g1 13, Cnt.j 32, CntB.a 16, CntB.a1 12, CntB.b2 41, CntB.d 2, CntB.f 10, CntB.h1 12, CntB.j 1, M1.b 14, M1.c1 12, LU.a 1. The clock lines fill the two inner poly rows from the clock inverters to TG SFT, across the master, the reset inverters and the slave's TGs, so 14 pairs of nets of the description also cross on Metal1, the 6 of or_dfftg_x1 and 8 more on R, RB, RN and MB. Its smallest device is 0.78 um wide, wider than every device of the circuit but the 0.80 um output PMOS. It drew every device at 0.78 um except the NAND2's series NMOS, at their 0.60 um, and the output inverter, at 0.60 and 0.88 um, in a cell 18.24 um wide against 14.88 um drawn by orvote.layout.kdb. The attempt drew the circuit before MN_SC, the NMOS that clears S, was added; the stack was not tried again with it |
<!-- backends end -->

At this height the stack draws its rails inside the cell rather than centred on its edges, so its transistor active runs into the ties under the rails. Its own inv_x1, nand2_x1 and dff_x1, drawn on the same canvas and judged by the same run, broke 24, 36 and 182 rules of the kit's deck, as `cells/backends.toml` records. The stack's configuration for that run is `signoff/flexprobe.toml`, which CI does not run.

## Layout of the repository

| path | holds |
|---|---|
| `orvote/` | template reader, layout back ends, cell generators, LEF writer, characteriser (`orvote.char`), specify generator, leakage bench and kit comparison (`orvote.standby`, `orvote.leakage`), bench generators (`orvote.bench`), datasheets and the voter cut study (`orvote.studies`) |
| `cells/` | hand-written CDL of each cell, and the back-end record |
| `lef/`, `lib/`, `verilog/` | committed LEF abstracts and Liberty (equal to the rebuilt ones), and Verilog models with generated specify blocks |
| `block/` | the routed block orvote_tmr4: Verilog, SDC, flow configuration and its Tcl hook |
| `template/sg13g2.toml` | the row template, generated from the kit |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `benches/` | the specification's benches: leakage, voter and filter decks |
| `doc/datasheets/` | one generated datasheet and layout picture for each drawn cell |
| `doc/design_review.rst` | the findings of the plan's design reviews and what covers each |
| `tests/` | pytest cases; inputs written here are in `tests/cases/` |

GDS, extracted netlists and other build output go to `build/` and are never committed.

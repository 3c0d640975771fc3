Cells
=====

Every cell abuts the kit's sg13g2_stdcell row, takes data on transistor gates only and drives its outputs from a restoring inverter. The circuits follow the lecture "Transmission gate and Pass-Transistor Logic". This page gives each cell's circuit and the rules that its design and characterisation must keep. The four central cells, or_mux2n_x1, or_xor2_x1 and or_maj3_x2 are drawn, and their datasheets are in ``doc/datasheets``. The rules of the other cells and benches are written here before they are built, so that the work on them starts from the cases found in review.

or_mux2_x1
----------

X = S ? A1 : A0. The S, A0 and A1 inverters feed two complementary TGs ("2-input Multiplexer" in the lecture), which pass the inverted data into the inner node Y, and the output inverter restores it. TG0 conducts while S = 0 (NMOS gate SN, PMOS gate S), TG1 while S = 1.

.. list-table::
   :header-rows: 1

   * - devices
     - NMOS W (um)
     - PMOS W (um)
   * - S, A0 and A1 inverters
     - 0.42
     - 0.64
   * - TG0 and TG1
     - 0.50
     - 0.80
   * - output inverter
     - 0.60
     - 1.00

Every device has L = 0.13 um. The sizes were chosen on the schematic from ngspice operating points of all eight input states. A first try with every NMOS at 0.60 um and every PMOS at 1.075 um drew 304 pW at tt and 2020 pW at ss in its worst state, above the specification's 1900 pW at ss, and the sizes above drew 231 pW and 1441 pW in a run of the same kind. These were schematic runs without parasitics. The specification's leakage rows are judged on the extracted cell once its bench exists.

or_maj3_x1
----------

X = maj(A,B,C) and XN = !X, from the CPL module of the lecture's section "CPL" with both rails built as X = (B xor C) ? A : B. The A, B and C inverters give AN, BN and CN, and second inverters on AN and BN give the true data AT and BT, so no pass transistor reaches a pin. Each rail has four branches of two series NMOS, gated by B or BN next to the rail and by C or CN next to the data:

.. list-table::
   :header-rows: 1

   * - branch
     - gates
     - rail Y passes
     - rail YN passes
   * - 1
     - B, C
     - BT
     - BN
   * - 2
     - B, CN
     - AT
     - AN
   * - 3
     - BN, C
     - AT
     - AN
   * - 4
     - BN, CN
     - BT
     - BN

For each code exactly one branch of each rail conducts. Six of the eight branches are the only path that pulls their rail low for some code. Branches 1 of Y and 4 of YN only ever pass a 1, so a cut in one of them leaves the rail to its restorer alone and shows as delay (the design review, section "Single cuts of the voter"). The NMOS pass a 1 only up to VDD - Vtn, and the cross-coupled PMOS restorers MP_RY and MP_RYN lift the high rail to VDD. The output inverters give X = !YN and XN = !Y. The pins B and C also drive the gates of the branches directly, four 0.42 um NMOS gates each besides their own inverter, so their input capacitance in the typical Liberty is 11.1 fF and 12.9 fF against 1.6 fF for A (``make lib``, 2026-12-22). That is several times the kit's usual input load, and buffering B and C as A is would cut it at the cost of four transistors.

.. list-table::
   :header-rows: 1

   * - devices
     - NMOS W (um)
     - PMOS W (um)
   * - input and second inverters
     - 0.30
     - 0.45
   * - branch NMOS (16)
     - 0.42
     -
   * - restorers
     -
     - 0.22
   * - output inverters
     - 0.50
     - 0.80

On the schematic (ngspice operating points of all eight codes) the worst state drew 273 pW at tt and 1333 pW at ss, and a transient through the codes 000, 111, 001, 110, 010, 101, 100, 011 gave the majority at both corners.

Delay beside the kit mapping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The voter is about twice as slow as the kit cells that Yosys and ABC map maj3 to (two sg13g2_nand2_1, one sg13g2_o21ai_1 and one sg13g2_and2_1). We split each delay by stage to see where the time goes. ``python -m orvote.studies.voter_delay`` runs the extracted cell at the kit's reference point as the characteriser does: a straight ramp of 96.6 ps (20 to 80 %) on the moving pin, 39 fF on X and on XN (the Liberty tables load both outputs), in every side state that moves the output. It reads the 50 % crossings of the pin, its inverter output, the rail that drives the output's inverter (YN for X, Y for XN) and the output. The inverter stage runs from the pin to its inverter output, the rail stage from there to the rail, and the output stage from the rail to the output. The figures below come from its run of 2026-12-23, which writes them to ``build/studies/voter_delay/voter_delay.txt``.

The slowest arc is B to X falling with A = 1 and C = 0. It takes 732 ps at tt and 1206 ps at ss, which is what the committed Liberty gives at the same point (within 0.1 %). Every arc with a falling X is slow, because YN then has to rise through NMOS only. In the slowest arc YN is lifted through branch 4, whose gate and data are both BN and rise together. Y falls 107 ps before YN reaches half the supply (2289 ps against 2396 ps in the run), which suggests that the restorer MP_RYN completes the lift. The output stage alone takes about 256 ps at tt, close to the 234 ps that the kit's last nand2 stage needs to drive the same 39 fF.

.. list-table:: Slowest arcs by stage (ps)
   :header-rows: 1

   * - arc
     - inverter (tt)
     - rail (tt)
     - output (tt)
     - total (tt)
     - total (ss)
   * - B to X fall, A&!C
     - 137
     - 339
     - 256
     - 732
     - 1206
   * - C to X fall, A&!B
     - 133
     - 281
     - 256
     - 670
     - 1103
   * - B to XN fall, !A&C
     - 116
     - 280
     - 239
     - 635
     - 1062
   * - A to X fall, !B&C
     - 98
     - 252
     - 258
     - 607
     - 1002
   * - B to X rise, !A&C
     - 116
     - 202
     - 269
     - 587
     - 950

For A and B the rail stage also holds the second inverter (AT or BT) wherever true data is passed, and the run prints its crossing too. The kit mapping was timed in two ways at the same point, in the same run. We used OpenSTA on the kit's Liberty with no wire load, and ngspice on the kit cells' extracted netlists with no wiring between the cells. Its worst arc is A to X falling in both, and OpenSTA times it through the o21ai and the nand2.

.. list-table:: Worst path of the kit mapping (ps)
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - OpenSTA on sg13g2_stdcell_typ_1p20V_25C and slow_1p08V_125C
     - 368
     - 562
   * - ngspice on the extracted kit cells (side state B&!C)
     - 337
     - 526

The planned or_maj3_x2 aims at a slowest arc within 1.2 times this path, 441 ps at tt by OpenSTA (404 ps by ngspice). The same run tried sizes on copies of the extracted netlist. Each copy scales W and the junction area and perimeter of the named devices. The wiring capacitances stay as extracted, so a cell drawn with these sizes would carry more wiring than its copy. In the buffered copy, pins B and C drive only their own inverters, and a new inverter of the drawn input size drives the four branch gates that each pin drove. The slowest arc stays B to X falling with A&!C in every copy.

.. list-table:: What-if sizing, slowest arc (ps) and its ratio to the OpenSTA figure
   :header-rows: 1

   * - copy
     - inverter
     - rail
     - output
     - tt
     - ratio
     - ss
     - ratio
     - B (fF)
   * - as extracted
     - 137
     - 339
     - 256
     - 732
     - 1.99
     - 1206
     - 2.15
     - 11.5
   * - output inverters x2
     - 136
     - 386
     - 195
     - 718
     - 1.95
     - 1179
     - 2.10
     - 11.5
   * - output NMOS x2
     - 137
     - 359
     - 180
     - 676
     - 1.84
     - 1109
     - 1.97
     - 11.5
   * - branch NMOS x1.5
     - 146
     - 325
     - 263
     - 734
     - 2.00
     - 1209
     - 2.15
     - 12.4
   * - branch NMOS x2
     - 156
     - 329
     - 271
     - 756
     - 2.06
     - 1247
     - 2.22
     - 13.3
   * - restorers at 0.15 um
     - 137
     - 333
     - 257
     - 727
     - 1.98
     - 1213
     - 2.16
     - 11.5
   * - restorers x2
     - 137
     - 363
     - 224
     - 724
     - 1.97
     - 1187
     - 2.11
     - 11.5
   * - B and C buffered
     - 136
     - 353
     - 256
     - 746
     - 2.03
     - 1220
     - 2.17
     - 9.6
   * - input and second inverters x2
     - 94
     - 252
     - 250
     - 596
     - 1.62
     - 976
     - 1.74
     - 12.6
   * - input and second inverters x3
     - 80
     - 223
     - 248
     - 552
     - 1.50
     - 904
     - 1.61
     - 13.6
   * - output and inverters x2
     - 94
     - 289
     - 187
     - 570
     - 1.55
     - 929
     - 1.65
     - 12.6
   * - inverters, branch, output x2, restorers 0.15 um
     - 103
     - 244
     - 195
     - 542
     - 1.47
     - 899
     - 1.60
     - 14.4
   * - inverters, branch, output, restorers x2
     - 103
     - 240
     - 156
     - 499
     - 1.36
     - 794
     - 1.41
     - 14.4
   * - inverters x3, branch, output, restorers x2
     - 86
     - 199
     - 152
     - 437
     - 1.19
     - 692
     - 1.23
     - 15.5
   * - inverters x4, branch, output, restorers x2
     - 78
     - 179
     - 151
     - 408
     - 1.11
     - 643
     - 1.15
     - 16.6

None of the four changes planned for or_maj3_x2 gets there. Output inverters at twice the width save only 14 ps, because they load the rails and the rail stage grows by 47 ps. Wider branch NMOS load BN and the rails more than they help, narrower restorers change 5 ps, and buffering B and C adds 14 ps. The buffer still helps the driving cell, since B's capacitance falls from 11.5 to 9.6 fF, but an ideal ramp on the pin does not show that saving. The real lever is the 0.30/0.45 um input and second inverters, which drive the branch gates and pass the data. Only copies that make them three or four times as wide, together with branch NMOS, output inverters and restorers at twice, come within 1.2 times the OpenSTA figure at tt (437 ps and 408 ps). At ss only the fourfold one does (643 ps against 674 ps). No copy gets within 1.2 times the ngspice figure of the kit, and the closest is 1.21 at tt. These copies put 15.5 to 16.6 fF on B, against 3.6 fF on the kit mapping's B (ngspice, same run). Wider restorers also change the ratio that every pull-down must win. This run only shows that the outputs settled at tt and ss. The voter bench, the ff corner and the critical charge were not run on any copy.

or_dfftg_x1
-----------

Q takes D at the rising edge of CK. D is buffered by an inverter (DN), so the pin drives gates only, and a clock inverter pair gives CKN and CKP. The master latch is open while CK = 0: its forward TG passes DN into M, the inverter gives MB, and the loop closes through a feedback inverter and a TG that conducts while CK = 1. The slave has the same form with the clock phases swapped, passing MB into S, and the output inverter gives Q = !SB. The feedback inverters are the narrowest devices (0.22 um NMOS, 0.30 um PMOS), the others are 0.30 um and 0.45 um, and the output inverter is 0.50 um and 0.80 um. On the schematic, clock-to-Q into 5 fF was 173 ps at tt and 278 ps at ss.

Its setup, hold and pulse-width searches use the rule for every flip-flop below: a trial passes only when Q takes the right value and clock-to-Q stays within 10 % of its value with early, stable data at the same slews and with 1 fF on Q, the least load of the index. In the typical Liberty of ``make lib`` (2026-12-22), setup is 84 ps for a rising and 58 ps for a falling D, hold is -37 ps and 31 ps, and the least CK pulses are 130 ps high and 167 ps low, all with 18.6 ps edges. The kit's sg13g2_dfrbp_1 gives 112 ps and 115 ps of setup and -56 ps and -32 ps of hold at the same slews.

or_dfftgr_x1
------------

Q takes D at the rising edge of CK, and Q = 0 while RN = 0. The circuit is or_dfftg_x1's with the master's forward inverter replaced by a NOR2, MB = !(M + R), and the slave's by a NAND2, SB = !(S * RB). R = !RN and RB = !R come from an inverter pair (0.30 um NMOS, 0.45 um PMOS), so the pin drives two gates only. While RN is low, MB is 0 and SB is 1 whatever CK does: Q falls in either clock phase. With CK low the slave's loop then holds the 0, with CK high the master's, so Q stays 0 after RN rises until the next CK edge. MN_SC, a 0.22 um NMOS from S to VSS gated by R, clears the slave node at once in either phase. The first drawing had no such device: S was cleared only through the slave's feedback TG, so an RN pulse of the least width with a CK rise inside it could leave a stored 1 in place, because at the rise S was still high and pulled MB up through the slave TG, and the master took D when R fell (the design review, case C1). MN_SC never fights another device: while R is high, MB is 0 and the slave's feedback drives S to 0 as well. The NOR2's series PMOS are 0.70 um and the NAND2's series NMOS 0.60 um: two in series pull about as hard as one of half the width, 0.35 um against or_dfftg_x1's 0.45 um PMOS and 0.30 um, equal to its NMOS. It is 14.88 um wide (31 sites), 56.25 um2, with 33 transistors, against sg13g2_dfrbp_1's 13.92 um, 52.62 um2 and 34.

The characteriser (``orvote.char.clear``) holds RN high in every run of or_dfftg_x1's set and adds the clear's own runs:

- RN to Q: Q falls from a stored 1 as RN falls, on the 7 by 7 grid of RN slew and load, in each of the four side states of CK and D. The table takes the slowest state at each point, since the arc has no ``when``; its power is the mean.
- Recovery: RN rises x before a CK edge that would capture D = 1. A trial passes when Q is past half the supply at 1.1 times the clock-to-Q of a release 1.5 ns early and near VDD at the end, the rule below.
- Removal: RN rises x after that edge. A trial passes when Q stays below 10 % of the supply from the edge to the end. There is no Q edge to time, so the bound on a late Q becomes a bound on any rise of Q at all.
- The least RN pulse: a low pulse x wide on RN clears a stored 1 with CK low throughout, with CK high throughout, and with a CK rise inside it at each of eight moments spread from the removal plus 2 ps before RN's rise to RN's fall, with D = 1. With CK still, a trial passes when Q is below half the supply at 1.1 times the RN-to-Q delay of a wide pulse at that clock level and near 0 at the end; with a CK rise inside, when Q is near 0 at the end. It is searched after the removal, at both RN slews with CK's fastest edge. At the removal itself a release is 1 ps from failing its own search, and after a pulse rather than a long clear it failed, hence the 2 ps.
- Recovery and removal are 2 by 2 tables on the end points of the slew index, RN's slew first; the pulse is taken at both end slews. Each is a bisection to 1 ps in one ngspice process, bracketed around its neighbour's result.
- Leakage: the eight states of or_dfftg_x1 with RN = 1 and the four with RN = 0 and Q = 0, each entered by storing a 1 and then pulling RN low.

In the Liberty of ``make lib`` (2026-12-23), with 18.6 ps edges, recovery is 61 ps at tt and 97 ps at ss, removal 31 ps and 49 ps, and the least RN pulse 186 ps and 308 ps; the kit's sg13g2_dfrbp_1 gives 120 ps and 201 ps of recovery, -103 ps and -171 ps of removal and 112 ps and 170 ps of pulse. With 2.5 ns edges on both pins, recovery falls to -5 ps at tt and removal rises to 106 ps, where the kit's are 375 ps and -363 ps. signoff's arcs check runs the cell at one grid point of each of these and 30 % short of it. ``tests/test_char.py`` runs the recovery, removal and pulse searches at tt with 18.6 ps edges and judges each result and the case 2 ps past it in a second deck with ngspice's own ``meas``. A further test sweeps a CK rise through a pulse of the written least width in 10 ps steps at tt and ss, finer than the characteriser's eight moments, and expects the stored 1 cleared at every step.

At the reference point CK to Q is 499/532 ps at tt, against or_dfftg_x1's 409/450 ps and the kit's 330/296 ps, and RN to Q is 392 ps against the kit's 371 ps. The first drawing, without MN_SC, gave 474/522 ps and 406 ps. The worst standby state draws 317.2 pW at tt (CK = 1, D = 0, Q = 1) and 1946.0 pW at ss (CK = 1, D = 1, Q = 0), against the specification's 820 pW and 4000 pW and sg13g2_dfrbp_1's 592.3 pW and 3137.2 pW with RESET_B = 1 (``python -m orvote.leakage``, 2026-12-23).

or_tfilt_x1
-----------

X = A, with glitches on A up to 150 ps blocked. A delays through four inverters into AD, and a guard gate ZN = !maj(A, AD, XH) acts as a C-element: ZN changes only while A and AD agree and holds its value while they differ. XH = !ZN comes from a small hold inverter, so the hold does not wait on the load at X, and the output inverter gives X = !ZN. A glitch shorter than the delay line is over before AD follows, so ZN never moves.

.. list-table::
   :header-rows: 1

   * - devices
     - NMOS W (um)
     - PMOS W (um)
   * - delay inverters D0, D1, D2, D3
     - 0.30, 0.36, 0.22, 0.36
     - 0.42, 0.42, 0.42, 0.42
   * - guard gate (five each)
     - 0.30
     - 0.42
   * - hold inverter
     - 0.15
     - 0.30
   * - output inverter
     - 0.42
     - 0.64

Every device has L = 0.13 um. The plan asked for long-channel delay inverters, and the first drawing had three stages at L = 0.25 um. After extraction that line rejected 283 ps at ff but passed nothing narrower than 799 ps at ss, 1.08 V, 125 C, against the 600 ps limit. Its delay nodes carried 1.0 to 2.6 fF of wiring, and with that wiring taken out of the extracted netlist the pass figure fell to 481 ps. In what-if runs that changed only the device sizes in the extracted netlist, long-channel stages of 0.45 um NMOS and 0.90 um PMOS with a wider guard gate still passed only from 637 ps, because their own gate load grows with them, while short inverters kept the window. A review of that change (see the design review) then found that the pass figure grew with the load on X, because the guard gate took its hold from X, and that mismatch and a real input edge used up the margin at ss, 1.08 V, -40 C. The hold inverter and the present sizes answer both.

The line is sized at ff, 1.32 V and -40 C, where it is shortest, and not on typical silicon. The same sizing must hold the 600 ps pass limit at ss, 1.08 V, where the line is slowest, and there -40 C is worse than 125 C. The window is narrow: the pass figure at ss is about 3.1 times the reject figure at ff, against 4 in the specification. The figures below come from bisections on the glitch width on the netlist of ``signoff extract`` (runs of 2026-12-22 with ngspice-45, 12 steps, from one-off scripts that are not kept in the repository). The reject figure is the widest glitch, high or low, that keeps X within 10 % of its rail, and the pass figure is the narrowest pulse, high or low, that takes X past 90 % of the rail. With 10 ps edges the width is taken at A, and with the kit's sg13g2_buf_1 driving A it is taken at the buffer's input. X carries 5 fF unless said otherwise.

.. list-table::
   :header-rows: 1

   * - condition
     - reject, 10 ps edges (ps)
     - pass, 10 ps edges (ps)
     - reject, sg13g2_buf_1 (ps)
     - pass, sg13g2_buf_1 (ps)
   * - ff, 1.32 V, -40 C
     - 167
     - 189
     - 176
     - 196
   * - tt, 1.32 V, -40 C
     - 208
     - 240
     - 220
     - 250
   * - tt, 1.32 V, 125 C
     - 228
     - 260
     - 241
     - 270
   * - tt, 1.20 V, 25 C
     - 262
     - 302
     - 277
     - 315
   * - tt, 1.08 V, -40 C
     - 339
     - 385
     - 361
     - 405
   * - tt, 1.08 V, 125 C
     - 333
     - 378
     - 354
     - 395
   * - ss, 1.32 V, -40 C
     - 256
     - 297
     - 272
     - 310
   * - ss, 1.32 V, 125 C
     - 283
     - 324
     - 300
     - 337
   * - ss, 1.08 V, -40 C
     - 448
     - 513
     - 478
     - 539
   * - ss, 1.08 V, 125 C
     - 437
     - 496
     - 465
     - 518

With 20 fF on X and the buffer on A, the pass figure at ss, 1.08 V is 561 ps at -40 C and 550 ps at 125 C. Forty mismatch samples of the same runs (the kit's mos_ss_mismatch and mos_ff_mismatch, seeds 1 to 40) gave these spreads.

.. list-table::
   :header-rows: 1

   * - figure
     - mean (ps)
     - sigma (ps)
     - worst sample (ps)
     - mean and 3 sigma (ps)
   * - reject at ff, 1.32 V, -40 C, 10 ps edges
     - 167.1
     - 3.2
     - 159
     - 157
   * - reject at ff, 1.32 V, -40 C, sg13g2_buf_1
     - 176.0
     - 2.9
     - 169
     - 167
   * - pass at ss, 1.08 V, -40 C, sg13g2_buf_1, 5 fF
     - 543.4
     - 10.1
     - 569
     - 574
   * - pass at ss, 1.08 V, -40 C, sg13g2_buf_1, 20 fF
     - 567.6
     - 11.0
     - 591
     - 600

So the figures hold at three sigma with 5 fF on X, and with 20 fF the three-sigma pass figure reaches the 600 ps limit. The same search on the hand CDL, without wiring and with 10 ps edges, rejects 158 ps at tt, 1.32 V, -40 C and 130 ps at ff. The drawn cell is about 30 % slower than its schematic, which is why the line was sized on the extracted netlist. The figures above are the design's own one-off runs.

The filter bench ``benches/tfilt/or_tfilt_x1.sp`` now gives the signed-off figures. It drives A from sg13g2_buf_1 with 10 ps edges at the buffer's input and puts 10 fF on X, the largest load for which the figures are claimed. Each glitch follows 1 ns at its rest level, and each figure is a bisection to 1 ps inside the deck. signoff judges it at tt and ss, and ``python -m orvote.bench.tfilt`` runs it at ff in ``make test``, failing below 150 ps. Figures of ``signoff sim`` and of the ff check (2026-12-22), reject over pass in ps:

.. list-table::
   :header-rows: 1

   * - condition
     - 5 fF on X
     - 10 fF on X
     - 20 fF on X
   * - ff, 1.32 V, -40 C
     - 177 / 197
     - 181 / 199
     - 188 / 215
   * - tt, 1.32 V, -40 C
     - 221 / 250
     - 226 / 252
     - 233 / 265
   * - tt, 1.08 V, 125 C
     - 355 / 397
     - 364 / 401
     - 377 / 428
   * - ss, 1.08 V, -40 C
     - 480 / 541
     - 490 / 544
     - 504 / 562
   * - ss, 1.08 V, 125 C
     - 467 / 519
     - 479 / 524
     - 494 / 553

Forty mismatch samples of the bench at ss, 1.08 V, -40 C with 10 fF gave a pass figure of 549.6 ps mean and 9.6 ps sigma, 578 ps at three sigma, with 571 ps the worst sample. signoff does not sample mismatch in every run, so that figure stands as an open row of ``signoff/pending``.

or_mux2n_x1
-----------

X = S ? A1 : A0 with NMOS-only pass gates ("NMOS-Only TG with Level Restorer" in the lecture). The S, A0 and A1 inverters drive T0 (gate SN) and T1 (gate S), which pass the inverted data into Y. An NMOS passes a 1 only up to VDD - Vtn, so the output inverter is skewed low, to trip below that level, and the PMOS restorer MP_R (gate X) lifts Y to VDD once X has fallen.

.. list-table::
   :header-rows: 1

   * - devices
     - NMOS W (um)
     - PMOS W (um)
   * - S, A0 and A1 inverters
     - 0.42
     - 0.50
   * - T0 and T1
     - 0.96
     -
   * - restorer MP_R
     -
     - 0.30, L = 0.26 um
   * - output inverter
     - 0.96
     - 0.30

Every other device has L = 0.13 um. 0.96 um is the widest NMOS that the row takes in one finger: the N active must stay 0.31 um from the NWell (NW.d), and the first drawing with 1.00 um failed there. The layout (5.76 um by 3.78 um, 11 transistors, against 4.80 um and 12 transistors for sg13g2_mux2_1) is or_mux2_x1's without the TG PMOS, with the restorer in a PMOS island of its own at the right end. Y reaches it in poly, under the X strap, and X reaches its gate in Metal1 below.

Restorer
~~~~~~~~

MP_R (W 0.30 um, L 0.26 um) is sized by the ratio of a pseudo-NMOS gate, as in the sections "NMOS-Only TG with Level Restorer" and "Design of an NMOS-Only TG" of the lecture "Transmission gate and Pass-Transistor Logic". The hard case starts with Y restored to VDD and X = 0, so MP_R is fully on. When A0 rises with S = 0, MN_A0 and MN_T0 in series pull Y down against MP_R, and Y must fall below the output inverter's trip for X to rise. The trip measured on the schematic devices stands for VOL here rather than VDD/2, because the output inverter is skewed low.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - W (um)
     - L (um)
   * - MN_A0
     - data inverter, gate at VDD
     - 0.42
     - 0.13
   * - MN_T0
     - pass gate, gate at VDD
     - 0.96
     - 0.13
   * - MP_R
     - restorer, gate at 0
     - 0.30
     - 0.26
   * - MN_X, MP_X
     - output inverter
     - 0.96, 0.30
     - 0.13

The stack counts as one NMOS with W/L = 1 / (0.13/0.42 + 0.13/0.96) = 2.247. Vt and k' come from single-device sweeps of sg13_lv_nmos and sg13_lv_pmos (W/L = 1/0.13 um, \|VDS\| = 50 mV), extrapolated linearly from the point of greatest gm. The trip is a DC operating point of MN_X and MP_X with input and output tied together. All figures below come from the run of ``python -m orvote.studies.mux2n_sizing`` on 2026-12-22, which writes them to ``build/studies/mux2n_sizing/sizing.txt``.

.. list-table::
   :header-rows: 1

   * - corner
     - Vtn (V)
     - k'n (uA/V²)
     - \|Vtp\| (V)
     - k'p (uA/V²)
     - trip (V)
   * - tt, 1.2 V, 25 C
     - 0.548
     - 294
     - 0.471
     - 103
     - 0.523
   * - ss, 1.08 V, 125 C
     - 0.536
     - 222
     - 0.461
     - 79
     - 0.470
   * - ss, 1.08 V, -40 C
     - 0.648
     - 346
     - 0.573
     - 111
     - 0.500

The largest restorer is the one whose current equals the stack's with Y at the trip. At tt both devices are in triode there. The stack carries k'n times its W/L times ((VDD - Vtn) VOL - VOL²/2), that is 294 uA/V² × 2.247 × (0.652 V × 0.523 V - (0.523 V)²/2) = 135 uA. The restorer carries k'p times (W/L)MR times ((VDD - \|Vtp\|)(VDD - VOL) - (VDD - VOL)²/2), that is 103 uA/V² × (0.729 V × 0.677 V - (0.677 V)²/2) = 27.2 uA for each unit of W/L. The bound is 135 / 27.2 = 4.97. At ss and 125 C both devices are again in triode at the trip. At ss and -40 C the trip lies above VDD - Vtn and below \|Vtp\|, so both are saturated and each current is k' times W/L times the squared overdrive over 2. The stack then carries 346 uA/V² × 2.247 × (0.432 V)²/2 = 72.6 uA and the restorer 111 uA/V² × (0.507 V)²/2 = 14.2 uA per unit W/L, which gives 5.11.

The chosen ratio (W/L)MR = 0.30/0.26 = 1.15 is about a quarter of the bound at every corner. The formula's VOL for this restorer is found by bisection on the same current balance, with the stack in triode and the restorer saturated. The DC operating point of MN_A0 and MN_T0 (gates at VDD, MN_T0's bulk at VSS) against MP_R (gate at 0) on the schematic devices gives the second figure.

.. list-table::
   :header-rows: 1

   * - corner
     - (W/L)MR bound
     - 1.15 of the bound
     - VOL, formula (V)
     - VOL, DC (V)
   * - tt, 1.2 V, 25 C
     - 4.97
     - 23 %
     - 0.078
     - 0.090
   * - ss, 1.08 V, 125 C
     - 4.80
     - 24 %
     - 0.069
     - 0.081
   * - ss, 1.08 V, -40 C
     - 5.11
     - 23 %
     - 0.052
     - 0.081

The formula treats the stack as one device at full gate drive, although MN_T0's source sits at A0N, and takes k' from the point of greatest gm. The DC figures lie 12 to 29 mV above the formula's, and all of them stay more than 380 mV below the trip. The widths of the pass gates and the skew of the output inverter are set by the pass-level rule for or_mux2n_x1 under "Rules for parts not built yet" (at ss, 200 ps after the edge, the pass node sits at least 50 mV above the trip), which a separate bench judges.

Pass level
~~~~~~~~~~

The rule: 200 ps after a data or select edge, the pass node sits at least 50 mV above the output inverter's trip, at ss, 1.08 V, both at 125 C and at -40 C. A passed 1 is lowest when cold, because Vtn rises as the temperature falls. ``python -m orvote.bench.passlevel`` (``make mux2n-pass-level``, in ``make test``) runs the deck ``benches/mux2n_pass_level/mux2n_pass_level.sp`` on the extracted cell and, beside it on the same drivers and load, on sg13g2_mux2_1: sg13g2_buf_1 drives A0, A1 and S, one sg13g2_buf_1 input loads X, and each of the eight edges that move X starts from a settled state 4 ns after the last. It reads V(Y) 200 ps after the pin's 50 % crossing and the trip of the extracted MN_X and MP_X with input tied to output. A lifting edge's margin is V(Y) minus the trip, a pulling edge's the trip minus V(Y). Its run of 2026-12-22:

.. list-table::
   :header-rows: 1

   * - condition
     - trip (V)
     - least margin (mV)
     - worst delay, or_mux2n_x1 (ps)
     - worst delay, sg13g2_mux2_1 (ps)
   * - ss, 1.08 V, 125 C
     - 0.4699
     - 70.6 (S falling, A0 = 0, A1 = 1)
     - 391
     - 248
   * - ss, 1.08 V, -40 C
     - 0.4995
     - -15.2 (the same edge)
     - 1917
     - 253

At 125 C every edge holds the rule. At -40 C the four edges that lift Y sit between -15.2 and 4.4 mV, and X takes about 1.9 ns, because Y passes the trip only by the slow rise that follows the edge and X falls through an NMOS barely on until the restorer takes over. The pulling edges keep more than 300 mV at both temperatures. The cold miss is listed in ``signoff/pending`` as ``case:mux2n_cold_pass_level`` with its value, and the bench fails any miss that is not listed there.

Resizing does not close the cold miss. ``python -m orvote.studies.mux2n_sizing --pass-level`` (run started on 2026-12-22, table in ``build/studies/mux2n_sizing/pass_level.txt``) builds the cell from its schematic devices and sweeps 54 sizes: T0 and T1 at 0.96, 1.92 and 2.88 um, MN_X at 0.96, 1.92 and 2.88 um, and MP_X at 0.15, 0.30, 0.42 and 0.60 um with L = 0.13 um and at 0.15 um with L = 0.26 and 0.50 um. Widths above 0.96 um are parallel instances of 0.96 um, and the restorer stays as drawn. Ideal 10 ps edges drive A0, A1 and S in the bench's order, 39 fF loads X, and V(Y) is read 200 ps after the pin's 50 % crossing on each of the four lifting edges at ss, 1.08 V. The delays are A0 to X at tt, 1.2 V, 25 C, with the same load. No size reaches 50 mV at -40 C on every lifting edge. The best is 15.1 mV, with two pass-gate fingers and a 0.15 um MP_X, against 0.4 mV for the drawn sizes, and it costs 161 ps on the rising delay (722 ps against 561 ps) while the falling delay drops from 612 ps to 540 ps. A longer MP_X lowers the trip further, but the least margin drops to between 5.9 and 10.1 mV with two pass-gate fingers, and X then takes 1.5 to 3.0 ns to rise. No layout with more than one pass-gate finger was drawn.

.. list-table::
   :header-rows: 1

   * - T0, T1 W (um)
     - MN_X W (um)
     - MP_X W/L (um)
     - least margin, 125 C (mV)
     - trip, -40 C (V)
     - A0 falling, -40 C (mV)
     - least margin, -40 C (mV)
     - rise, tt (ps)
     - fall, tt (ps)
   * - 0.96 (drawn)
     - 0.96
     - 0.30/0.13
     - 105.1
     - 0.500
     - 11.7
     - 0.4
     - 561
     - 612
   * - 0.96
     - 0.96
     - 0.15/0.13
     - 127.1
     - 0.489
     - 24.8
     - 13.8
     - 708
     - 595
   * - 2 × 0.96
     - 0.96
     - 0.15/0.13
     - 126.8
     - 0.489
     - 40.4
     - 15.1
     - 722
     - 540
   * - 2 × 0.96
     - 2 × 0.96
     - 0.15/0.13
     - 131.7
     - 0.478
     - 42.9
     - 15.0
     - 766
     - 385
   * - 2 × 0.96
     - 2 × 0.96
     - 0.15/0.50
     - 164.4
     - 0.478
     - 39.3
     - 10.1
     - 2878
     - 395
   * - 3 × 0.96
     - 2 × 0.96
     - 0.15/0.13
     - 114.1
     - 0.478
     - 57.1
     - 6.2
     - 787
     - 369

The least margin falls on A1 falling with S = 1 and A0 = 1 for every size and at both temperatures. A0 falling with S = 0 and A1 = 1 alone would mislead, because seven sizes with three pass-gate fingers reach 50 to 57 mV there. T0's gate SN is held by the cell's own select inverter, and the rising channel couples it above VDD (1.15 V for the drawn sizes and 1.17 V for three fingers at -40 C, a one-off probe of 2026-12-22), while T1's gate S is held at VDD by the source. The schematic with ideal edges and 39 fF is kinder than the sign-off bench: the drawn sizes give 0.4 mV here against -15.2 mV (S falling) on the extracted cell. A one-off run of six of the sizes with the bench's sg13g2_buf_1 drivers and load (2026-12-22, not committed) gave -7.0 mV for the drawn sizes and at most 15.1 mV for the others, so for those sizes the drive does not change the outcome.

Delay and standby
~~~~~~~~~~~~~~~~~

The same weak 1 sets the delay. At the kit's reference point (96.6 ps, 39 fF) the typical Liberty gives 622 ps rising and 704 ps falling, the slow one 997 ps and 1274 ps, against 262 ps and 274 ps, 396 ps and 421 ps for sg13g2_mux2_1 (``make lib``, 2026-12-22). X rises through the 0.30 um PMOS that the skew allows, and it falls through MN_X while Y sits near VDD - Vtn. Liberty's settling window for this cell grows by 40 ps for each fF of load, against 12 ps for the others, because the first characterisation left X at 1.11 V at 65 fF.

In standby the cell draws less than both muxes: its worst state takes 188.1 pW at tt and 927.6 pW at ss, against 244.1 pW and 1438.4 pW for or_mux2_x1 and 252.4 pW and 1478.3 pW for sg13g2_mux2_1 (``python -m orvote.leakage``, 2026-12-22). The datasheet sets every state beside the other two. The restorer carries 3.7 pW at tt while X is high. While X is low it supplies what Y loses, 40 to 66 pW at tt: mostly the gate current of MN_X, which a single 0.96 um NMOS with its gate at VDD puts at 28 pA at tt and 5.3 pA at ss (one-off ngspice operating points, 2026-12-22), and at ss the restorer's current is mostly the leakage of an off pass gate whose source is low (188 pW in the worst such state). The output inverter takes 16 to 31 pW at tt and 106 to 181 pW at ss. Without the restorer Y stays near VDD - Vtn, MP_X conducts, and the cell draws 1404.5 pW at tt (the fault ``mux2n_no_restorer``, run of 2026-12-22), four times the specification's 350 pW.

or_xor2_x1
----------

X = A ^ B from the CPL module of the lecture's section "CPL". ``orvote/cells/cpl.py`` builds the two-input module from a permutation, X = gate ? high : low, so that the same network gives AND (``Permutation("B", "A", "B")``), OR and XOR. or_xor2_x1 takes XOR, X = A ? !B : B. Pin A and its inverter AN gate the four pass NMOS, and the B inverter and its second inverter give BN and BT, so true data never comes from a pin. Rail YN carries X and rail Y its complement. Cross-coupled PMOS restorers lift the high rail from VDD - Vtn to VDD, and the output inverter gives X = !Y.

.. list-table::
   :header-rows: 1

   * - devices
     - NMOS W (um)
     - PMOS W (um)
   * - A, B and BT inverters
     - 0.30
     - 0.45
   * - pass NMOS (Y: A passes BT, AN passes BN; YN: A passes BN, AN passes BT)
     - 0.40
     -
   * - restorers MP_RY, MP_RYN
     -
     - 0.22
   * - output inverter
     - 0.50
     - 0.80

Every device has L = 0.13 um. The four pass NMOS form one diffusion chain, BN -AN- Y -A- BT -AN- YN -A- BN, whose left BN is the B inverter's drain. The two rails then share both data nets, which holds for XOR and XNOR only, so the layout generator draws those and refuses AND and OR, whose four data nets are all different. The chain sits raised at the top of the NMOS band. Y, BT and YN rise to the three lowest tracks and leave to the left, BN joins under the row, and the A and AN buses run above. The restorers have a PMOS island of their own next to the output inverter. The pass width of 0.40 um is the widest for which a pad under the row clears the gate endcaps by the poly space and the rail by the metal space.

Against sg13g2_xor2_1 (``make lib``, ``python -m orvote.leakage``, 2026-12-23) the cell is 9.60 um wide against 3.84 um and has 14 transistors against 10. At the kit's reference point it takes 391 ps rising and 408 ps falling from B at tt, against 333 ps and 241 ps. Its worst state leaks 169.5 pW at tt and 916.7 pW at ss, against 182.6 pW and 1235.1 pW. The restorers draw 14 to 23 % of the standby power and the output inverter 12 to 44 %, per state in the datasheet.

or_maj3_x2
----------

The voter of or_maj3_x1 with twice its output drive and stronger inverters. The study above found that doubling only the output inverters saves nothing, because the slow stage is the rising rail behind the input and second inverters, so or_maj3_x2 widens those as well, within the specification's standby limits.

.. list-table::
   :header-rows: 1

   * - devices
     - NMOS W (um)
     - PMOS W (um)
   * - A, B and C inverters
     - 0.45
     - 0.88
   * - AT and BT inverters
     - 0.60
     - 0.68
   * - 16 branch NMOS, as in or_maj3_x1
     - 0.42
     -
   * - restorers MP_RY, MP_RYN
     -
     - 0.44
   * - output inverters X and XN, two fingers each
     - 2 x 0.50
     - 2 x 0.80

The layout keeps or_maj3_x1's scheme (raised branch rows, a poly and a Metal1 track under them, five tracks above, drains joined through poly columns). XN sits at the left edge in two fingers whose gates join under the row, and the restorers sit between the two branch rows. The cell is 18.72 um wide (70.76 um2, 36 transistors), against 17.28 um for or_maj3_x1 and 32.66 um2 for the four kit cells of kit_maj3.

.. list-table:: or_maj3_x2 beside the kit mapping (tt / ss)
   :header-rows: 1

   * - figure
     - or_maj3_x1
     - or_maj3_x2
     - kit_maj3
   * - slowest arc at 96.6 ps and 39 fF (ps)
     - 732 / 1206
     - 553 / 911 (B to XN falling)
     - 368 / 562 by OpenSTA
   * - worst-state leakage (pW)
     - 288.8 / 1335.1
     - 487.4 / 2441.8
     - 486.0 / 2248.9
   * - B and C capacitance in the typical Liberty (fF)
     - 11.1 / 12.9
     - 11.4 / 14.7
     - 3.6 (B, by ngspice)

The delays come from ``python -m orvote.studies.voter_delay --cell or_maj3_x2 --no-liberty`` on the extracted cell and agree with the typical and slow Liberty of ``make lib`` (553 ps and 911 ps for B to XN), the leakage from ``python -m orvote.leakage`` (2026-12-23). The aim of 1.2 times the kit mapping's worst path is not met: the cell stays 1.50 times it at tt and 1.62 times at ss. A drawn and extracted version with B, C and every branch in two fingers and wider inverters reached 417 ps and 665 ps (1.13 and 1.18 times), but it drew 871 pW at tt and 4364 pW at ss, over the specification's 550 pW and 3300 pW. On copies of or_maj3_x1, doubling the branches added 119 pW at tt, doubling the output inverters 83 pW and doubling the inverters 130 pW, so the standby limit caps the widening. Its worst state also leaks slightly more than kit_maj3's, which ``signoff/pending`` lists. The voter bench ``benches/voter/or_maj3_x2.sp`` counts 32 right cases at tt and at ss.

Rules for parts not built yet
-----------------------------

Constraints of every flip-flop
   A setup, hold, recovery or pulse-width trial passes only when the cell captures the right value and its clock-to-Q is at most 10 % above its value with early, stable data at the same slew and load. ``orvote.char`` applies this to or_dfftg_x1 and or_dfftgr_x1, whose removal and RN pulse trials are given in its section above.

or_tmrdff_x1
   A setup, hold or minimum pulse width trial passes only when the slave nodes of all three copies hold the right value, and the worst copy's limit is written to Liberty. A limit found at the voted Q would let one copy keep the old value for a cycle, in which a single strike on another copy flips Q.

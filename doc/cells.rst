Cells
=====

Every cell abuts the kit's sg13g2_stdcell row, takes data on transistor gates only and drives its outputs from a restoring inverter. The circuits follow the lecture "Transmission gate and Pass-Transistor Logic". This page gives each cell's circuit and the rules that its design and characterisation must keep. The four central cells are drawn, and their datasheets are in ``doc/datasheets``. The rules of the other cells and benches are written here before they are built, so that the work on them starts from the cases found in review.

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

For each code exactly one branch of each rail conducts. Six of the eight branches are the only path that pulls their rail low for some code. Branches 1 of Y and 4 of YN only ever pass a 1, so a cut in one of them leaves the rail to its restorer alone and shows as delay (the design review, section "Single cuts of the voter"). The NMOS pass a 1 only up to VDD - Vtn, and the cross-coupled PMOS restorers MP_RY and MP_RYN lift the high rail to VDD. The output inverters give X = !YN and XN = !Y. The pins B and C also drive the gates of the branches directly, eight 0.42 um NMOS gates each, so their input capacitance in the typical Liberty is 11.1 fF and 12.9 fF against 1.6 fF for A (``make lib``, 2026-12-22). That is several times the kit's usual input load, and buffering B and C as A is would cut it at the cost of four transistors.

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

or_dfftg_x1
-----------

Q takes D at the rising edge of CK. D is buffered by an inverter (DN), so the pin drives gates only, and a clock inverter pair gives CKN and CKP. The master latch is open while CK = 0: its forward TG passes DN into M, the inverter gives MB, and the loop closes through a feedback inverter and a TG that conducts while CK = 1. The slave has the same form with the clock phases swapped, passing MB into S, and the output inverter gives Q = !SB. The feedback inverters are the narrowest devices (0.22 um NMOS, 0.30 um PMOS), the others are 0.30 um and 0.45 um, and the output inverter is 0.50 um and 0.80 um. On the schematic, clock-to-Q into 5 fF was 173 ps at tt and 278 ps at ss.

Its setup, hold and pulse-width searches use the rule for every flip-flop below: a trial passes only when Q takes the right value and clock-to-Q stays within 10 % of its value with early, stable data at the same slews and with 1 fF on Q, the least load of the index. In the typical Liberty of ``make lib`` (2026-12-22), setup is 84 ps for a rising and 58 ps for a falling D, hold is -37 ps and 31 ps, and the least CK pulses are 130 ps high and 167 ps low, all with 18.6 ps edges. The kit's sg13g2_dfrbp_1 gives 112 ps and 115 ps of setup and -56 ps and -32 ps of hold at the same slews.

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

Rules for parts not built yet
-----------------------------

or_mux2n_x1
   200 ps after the edge the pass node sits at least 50 mV above the output inverter's trip, at ss both at 125 C and at -40 C. A passed 1 is lowest when cold, because Vtn rises as the temperature falls. A bench on the extracted cell prints the node voltage and the trip at both temperatures, and its delay at ss, 1.08 V, -40 C.

Constraints of every flip-flop
   A setup, hold, recovery or pulse-width trial passes only when the cell captures the right value and its clock-to-Q is at most 10 % above its value with early, stable data at the same slew and load. ``orvote.char`` applies this to or_dfftg_x1 already, and or_dfftgr_x1 takes it over for recovery and removal.

or_tmrdff_x1
   A setup, hold or minimum pulse width trial passes only when the slave nodes of all three copies hold the right value, and the worst copy's limit is written to Liberty. A limit found at the voted Q would let one copy keep the old value for a cycle, in which a single strike on another copy flips Q.

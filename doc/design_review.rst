Design review
=============

This table keeps each finding of the reviews of the plan in the project's words, with its severity, the fix or the reason for none, and the test or run that covers it.
Where that test is only planned, the table names its row in the pending list (``signoff/pending``) until the test exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A fault entry that only applies its patch rebuilds nothing, so the old GDS is judged and every planted fault is missed. Building with plain ``make`` instead reruns characterisation on the broken cell, and a build that fails is no catch.
     - high
     - Each fault entry builds with ``make gds CELLS=...``, so the generator does not compare its drawing with its circuit and the characteriser is not run on a faulted copy.
     - ``signoff run --only faults`` prints "caught by" for each entry. maj3_cut_layout is caught by lvs, dfftg_swap_d_ck by logic, maj3_cut_both by spec:maj3_codes (24 of 32 right) and tfilt_short_delay by spec:tfilt_reject (131 ps at tt, 1.32 V, -40 C), in signoff runs of 2026-12-22. Each build remakes only the GDS of its cell while the committed Liberty is judged. mux2n_no_restorer is caught by spec:leak_or_mux2n_x1_tt (1404.53 pW against 350 pW) and dfftgr_swap_d_rn by logic (10 of 54 steps differ at tt), in the signoff run of 2026-12-23 on the drawn or_dfftgr_x1.
   * - 2
     - The cross-coupled restorers of the CPL voter drive a rail whose branch is cut, so a cut in a branch that only passes a 1 leaves all eight codes right. In binary code order the floating rail keeps the previous code's value, which hides five of the eight cuts.
     - high
     - The bench enters each code from one of the opposite majority (000, 111, 001, 110, 010, 101, 100, 011), and the planted cut is in the only branch that pulls a rail low for some code. A cut in a branch that only passes a 1 shows as extra delay, which the arcs check catches.
     - The planted cut maj3_cut_layout removes the inner node of branch Y4, the only path that pulls Y low for codes 000 and 100, and lvs catches it. maj3_cut_both makes the same cut in layout and CDL, so lvs matches, and spec:maj3_codes catches it with 24 of 32 right at tt and ss (signoff runs of 2026-12-22). The section "Single cuts of the voter" below gives all eight cuts and the check that catches each.
   * - 3
     - A pulse on one input rightly changes the majority in 12 of the 24 pulsed cases, so the code's majority cannot be the expected value for the whole case.
     - high
     - In the 12 cases where the pulse leaves the majority unchanged, X and XN must stay within 10 % of the rail of maj(code) throughout. In all 24 they must settle to maj(code) within 1 ns after the pulse.
     - Spec row maj3_codes, judged by the voter bench ``benches/voter/or_maj3_x1.sp``, which counts 32 right cases at tt and at ss (signoff run of 2026-12-22). Its tests in ``tests/test_voter.py`` check the 12 unchanged and 12 changed pulsed cases and push each judged limit 5 mV or 10 ps past its edge in ngspice.
   * - 4
     - Full 7x7 tables for every arc and side state, with setup and hold bisected to 1 ps on 16 points, cost about 2,440 core-seconds per corner. That is 41 minutes on 2 cores rather than 15, and the kit's slew index ends at 2.5074 ns, not 1.26 ns.
     - high
     - Delay and slew stay 7x7 on the index values read from the kit's Liberty. Setup, hold, recovery and removal become 2x2 tables on the index end points, each bisection bracketed from its neighbour and run in one ngspice process, and the budget is counted in runs.
     - ``make lib`` prints its ngspice runs, analyses and simulator seconds for each cell and corner, with the constraint searches apart. For the four drawn cells at tt and ss it made 114 runs with 2,226 analyses and took 237 s on 2 cores (run of 2026-12-22, two workers pinned to two cores), 21 % of the plan's 19 minutes for all ten cells. The liberty and arcs checks pass for the four cells at both corners (signoff run of 2026-12-22).
   * - 5
     - The critical-charge search over 73 nodes, two states and two corners takes about 24 minutes on 2 cores and had no place in the budget.
     - high
     - The critical-charge and formula studies run as ``make study``, outside CI, and their committed tables name the run that made them. CI keeps the spec benches and the studies' unit tests.
     - ``make study``, pending ``study:critical_charge``.
   * - 6
     - A leakage row with one maximum is judged at both corners. Because ss leaks five to six times as much as tt, a limit meant for tt fails a clean cell at ss.
     - high
     - Each leakage row carries a single corner with its reason. This is done in the specification.
     - ``signoff run --only spec -v`` notes the single corner of each leak row. The rows of the four drawn cells pass at their own corner (run of 2026-12-22), and those of the cells not drawn yet are pending.
   * - 7
     - A TG flop's master node survives 100 fC with CK low but upsets at 14.6 fC with CK high, so a bench in one phase reports a weak node as "> 100 fC". Clock inverters shared by the copies of a TMR flop upset all three at about 22 fC.
     - high
     - Each node is struck in both clock phases with D = !Q, and clock and D-path nodes also at fixed offsets around the capture edge. The least charge is reported, and each copy in or_tmrdff_x1 has its own clock inverters.
     - The critical-charge study, which strikes both phases, pending ``study:critical_charge``.
   * - 8
     - A loop node of or_tmrdff_x1 flips at about 12 fC, but the voter masks it at Q. A single "> 100 fC" figure then hides an upset that lasts until the next clock.
     - medium
     - Each node gets two figures, the charge that flips the node itself and the charge that moves Q. The datasheet states that plain TMR leaves a struck copy wrong until the next clock.
     - The two figures per node from the critical-charge study, pending ``study:critical_charge``.
   * - 9
     - At the fast condition a long-channel delay line gives 0.68 of its tt delay, so a width with margin at tt and ss passes a glitch at ff. Adding ff later would fail a cell that was already signed off.
     - medium
     - The filter is sized for the fast condition from the start, and its rows are judged at 1.08 V and 1.32 V and at -40 C and 125 C at each corner.
     - The drawn or_tfilt_x1 was sized on its extracted netlist at ff, 1.32 V, -40 C and at ss, 1.08 V (page "Cells", section or_tfilt_x1). Spec rows tfilt_reject and tfilt_pass pass at all eight conditions, with 226 ps the least reject figure (tt, 1.32 V, -40 C) and 544 ps the greatest pass figure (ss, 1.08 V, -40 C) in the signoff run of 2026-12-22. ``python -m orvote.bench.tfilt`` runs the same bench at ff in ``make test`` (row S2).
   * - 10
     - Comparing runs with and without the restorer shows it as a 7 nW saving in the worst state, because the output inverter is half on without it. A 10 ns average after an edge also reads 100 times the settled current, so neither figure is what the restorer and output inverters cost.
     - medium
     - Standby figures are DC operating points per state, with stored states held by .nodeset from a clocked transient and a 10 ns average as the second simulation. The cost is the supply current through the restorer and output-inverter devices of the intact netlist, and the run without the restorer only backs the fault.
     - The leakage bench ``python -m orvote.standby`` (decks in ``benches/leakage``), whose figures signoff judges. ``tests/test_standby.py`` checks that the VDD currents of every device of or_mux2_x1 sum to the cell's within 5 %, that the keeper current of a test cell matches one off PMOS simulated alone within 5 %, that the power of a resistor case matches V²/R, and that the operating point and the transient average after 2 us agree within a factor of 2 in every state of the four drawn cells.
   * - 11
     - As first listed, or_dfftg_x1 put D on a TG diffusion, so D's capacitance was 6.2 fF with CK low and 1.0 fF with CK high, beyond the factor of 1.35 that arcs allows. CPL cells also took true inputs straight from their pins.
     - medium
     - Data inputs drive gates only. The flip-flops buffer D, and CPL cells pass true data from a second inverter.
     - It holds in the four drawn cells. Their LVS against the hand-written CDL passes (signoff lvs, run of 2026-12-22), and in those CDLs every input reaches gates only: D of or_dfftg_x1 drives only its inverter, and the branches of or_maj3_x1 pass AT and BT from the second inverters. The arcs check's capacitance items pass for every input of the four cells at tt and ss (run of 2026-12-22): D of or_dfftg_x1 is 1.86 fF in the typical Liberty, and signoff's charge over swing gave 1.862 fF.
   * - 12
     - At ss the pass node of the NMOS-only mux reaches 0.50 V 200 ps after the edge while the output trips at 0.545 V, so X falls in 1.3 ns against 236 ps for the kit mux.
     - medium
     - At ss the pass node must sit at least 50 mV above the trip of a skewed output inverter 200 ps after the edge. The datasheet shows the ss delay beside sg13g2_mux2_1.
     - ``python -m orvote.bench.passlevel`` (``make mux2n-pass-level``, in ``make test``) prints V(Y) 200 ps after each of the eight edges that move X, the output inverter's trip and the delays beside sg13g2_mux2_1 on the same drivers and load. On the extracted or_mux2n_x1 at ss, 1.08 V, 125 C the least margin is 70.6 mV (trip 0.4699 V) and the worst delay 391 ps against 248 ps (run of 2026-12-22). The datasheet gives the ss delay beside sg13g2_mux2_1 (1274 ps against 421 ps at 96.6 ps and 39 fF). Its tests in ``tests/test_passlevel.py`` push the margin 0.1 mV past 50 mV on each side and check the trip against a transfer-curve crossing.
   * - 13
     - The kit comparison gave or_maj3_x1, or_maj3_x2 and or_errdet_x1 no counterpart, so the CPL voters could not appear in the printed list of misses.
     - medium
     - These cells are compared with the kit cells that Yosys and ABC map the same function to, measured by the same bench, and the list names all TG and CPL cells.
     - ``python -m orvote.leakage`` maps the voter onto kit cells with Yosys and ABC (2 sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_and2_1) and prints the list in ``make test``. Its test checks that every TG and CPL cell of the library is named, drawn or not.
   * - 14
     - Found in the first run of the block: or_tfilt_x1 is a buffer by its Liberty function, so OpenROAD-flow-scripts removed both filters of orvote_tmr4 at global placement and rst_n reached the flag's reset through a plain buffer, with every check of the flow passing. Marking the filters dont_touch alone then left their supply pins unjoined, which signoff's LVS of the routed block found.
     - high
     - ``block/keep_filters.tcl`` joins the filters' supply pins and sets dont_touch on them after synthesis, and stops the flow if the netlist has no filter. The README tells a flow that uses or_tfilt_x1 to do the same.
     - signoff's routed check (uses/or_tfilt_x1 and lvs pass, run of 2026-12-22). Its uses/ item fails only when no filter is left, so ``make block`` also runs ``orvote.block``, which fails when the routed netlist holds fewer or more instances of an orvote cell than the elaborated design (tests in ``tests/test_block.py``).
   * - 15
     - Found by the delay study of the voter: or_maj3_x2 as planned, with only its output inverters at twice the width, stays 1.95 times the kit mapping's worst path at tt (718 ps against 368 ps by OpenSTA), because the slow stage is the rising rail behind the 0.30/0.45 um input and second inverters, and the wider output inverters load the rails.
     - medium
     - or_maj3_x2 is sized from the study: the input and second inverters are the lever, with the branch NMOS, output inverters and restorers widened with them. Copies of the extracted or_maj3_x1 with inverters at three times and the rest at twice the width gave 437 ps at tt and 692 ps at ss (1.19 and 1.23 times), at four times 408 ps and 643 ps (1.11 and 1.15 times). Those sizes leak far more than the specification allows (a drawn version at 1.13 and 1.18 times drew 871 pW at tt against 550 pW), so or_maj3_x2 widens the inverters and restorers and doubles the output inverters only as far as the standby limit lets it, and stays 1.50 times the kit at tt and 1.62 times at ss.
     - ``python -m orvote.studies.voter_delay`` (runs of 2026-12-23, page "Cells", sections "Delay beside the kit mapping" and or_maj3_x2) and its tests in ``tests/test_voter_delay.py``; on the extracted or_maj3_x2 the slowest arc is 553 ps at tt and 911 ps at ss, and spec rows leak_or_maj3_x2_tt and _ss (487.4 pW and 2441.8 pW) judge the standby limit. The aim of 1.2 times stays unmet and is said so in the page "Cells".
   * - 16
     - Slow Liberty read as a bound at -40 C, where or_mux2n_x1 and flip-flop hold are slower; voter outputs said never to follow a majority-changing pulse.
     - medium
     - README states both; sentence below corrected.
     - Pass-level run at -40 C; voter deck case 31.

Second review
-------------

These four cases come from the issue "Cases from a second review of the plan", whose review simulated nothing. S2, S3 and S4 are covered by the runs named below, S4 with a miss that stays open, and S1 concerns a cell that is not drawn yet, so it is covered only by a pending row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - When setup, hold and minimum pulse width are found at the voted Q of the TMR flop, one copy can miss the data unseen. With copies at 40, 43 and 47 ps of setup, 43 ps is written, the third copy keeps the old value for a cycle, and one strike on a good copy then flips Q.
     - high
     - For or_tmrdff_x1 a constraint trial passes only when the slave nodes of all three copies hold the right value, and the worst copy's limit goes into Liberty.
     - Constraint trials on or_tmrdff_x1 judged at all three copies, pending ``case:tmrdff_constraints_all_copies``.
   * - S2
     - The filter is sized on typical silicon at 1.32 V and -40 C, so fast silicon at the ff corner added later passes a 150 ps glitch. Lengthening the line at that stage may then break the 600 ps pass limit at ss, 1.08 V.
     - medium
     - The delay line is sized at ff, 1.32 V, -40 C now, and the filter bench runs there as well as at the locked conditions. The 600 ps limit is checked at ss with the same sizing.
     - ``python -m orvote.bench.tfilt`` runs the filter bench at ff, 1.32 V, -40 C in ``make test`` and fails below 150 ps. On one sizing, runs of 2026-12-22 gave 181 ps rejected at ff and 544 ps passed at ss, 1.08 V, -40 C.
   * - S3
     - A passing setup, hold or recovery trial has no bound on clock-to-Q. The written constraint can then sit where the flop is close to metastable and clock-to-Q is far longer than the table gives.
     - high
     - A trial passes only with the right capture and a clock-to-Q at most 10 % above its value for early, stable data at the same slew and load.
     - ``orvote.char`` applies the bound to every setup, hold and pulse-width trial of or_dfftg_x1, with the load at the index's least value (1 fF). The test ``test_setup_sits_at_the_clock_to_q_bound_of_the_drawn_flop`` checks with a second deck that clock-to-Q is within the bound at the written setup and past it, or the capture wrong, 2 ps earlier. The signoff arcs check found the cell working at each written setup and hold and disturbed 30 % short of it (run of 2026-12-22). or_dfftgr_x1's recovery and RN pulse trials take the same bound, and its removal trial lets Q rise by no more than 10 % of the supply (page "Cells", section or_dfftgr_x1); ``test_recovery_and_removal_of_the_drawn_flop_hold_at_their_bounds`` and ``test_least_clear_pulse_of_the_drawn_flop`` check each at tt with a second deck, and the signoff arcs check found the cell working at its recovery, removal and RN pulse and disturbed 30 % short of them at tt and ss (scratch run of 2026-12-23 on or_dfftgr_x1 alone).
   * - S4
     - The NMOS-only mux is sized at ss and 125 C, but the passed 1 is lowest when cold, because Vtn rises by about 0.7 mV/K (some 115 mV from 125 C to -40 C) while the trip of an NMOS-heavy inverter does not fall with it. The 50 mV margin can therefore turn negative at ss, 1.08 V, -40 C.
     - medium
     - The rule of 50 mV at 200 ps also applies at ss, 1.08 V, -40 C, and the extracted mux's delay is benched there.
     - The same bench at ss, 1.08 V, -40 C: the least margin is -15.2 mV (trip 0.4995 V) and the worst delay 1917 ps against 253 ps (run of 2026-12-22), so the case holds as predicted. The miss stays open in ``signoff/pending`` as ``case:mux2n_cold_pass_level`` with its value, and the bench fails a miss that is not listed there. ``python -m orvote.studies.mux2n_sizing --pass-level`` sweeps 54 schematic sizes of T0/T1, MN_X and MP_X and reads every lifting edge: none reaches 50 mV at ss, 1.08 V, -40 C, the best is 15.1 mV at 722 ps rising at tt against 561 ps drawn (run started on 2026-12-22). Its tests in ``tests/test_mux2n_sizing.py`` check the 200 ps read-out against an RC by hand.

Review of or_dfftgr_x1
----------------------

or_dfftgr_x1, the characteriser's clear trials and the block's reset synchroniser were read by one reviewer with no part in them, who ran ngspice on the extracted cell and Icarus Verilog on copies of the block. The cases below are that review's, with what was done about each. It found no fault in the removal trial's bound (at the first passing release Q peaks at 4 mV), no second metastable window between the written recovery and removal, and no state missing from the leakage bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - An RN pulse of the least width that holds a CK rise can leave a stored 1 in place, though RN rises later than the removal after that edge. The slave node S was cleared only through the weak feedback TG, so at the CK rise it was still high, pulled MB up through the slave TG, and the master took D when R fell. At tt with 18.6 ps edges a 188 ps pulse failed with RN rising 28 to 76 ps and 116 ps or more after CK. The removal and pulse trials never start from a stored 1 with a CK rise inside the pulse, so neither they nor signoff's arcs check see it.
     - high
     - Two changes. MN_SC (0.22 um) pulls S to VSS while R is high, so the slave is cleared in either clock phase without waiting for its feedback; with it, the sweep cleared Q for every release after the removal with the old pulse widths (188 ps at tt, 313 ps at ss). The cell's pulse with CK still then fell to 148 ps at tt, and a pulse that short failed again with a CK rise inside it, because the clear had not reached S at the rise. So the pulse trial itself now puts a CK rise inside the pulse at eight moments from the removal plus 2 ps before RN's rise to RN's fall, besides CK low and CK high throughout, and the least width that passes them all is written (page "Cells", section or_dfftgr_x1).
     - ``test_least_clear_pulse_clears_with_a_clock_rise_inside_it`` at tt and ss, on the extracted cell and the committed Liberty: a stored 1, an RN pulse of the written least width, and RN's rise swept in 10 ps steps from the removal plus 2 ps to 50 ps past the width after the CK rise. It failed on the cell without MN_SC (13 releases kept Q at 1 at tt) and on the cell with it and a pulse found with CK still (14 releases at tt, 23 at ss). ``test_least_clear_pulse_of_the_drawn_flop`` checks the search's own moments at the width found and 2 ps short of it.
   * - C2
     - The block's bench passed with err's reset taken straight from the filter, with one synchroniser stage and with the flag's old RTL: nothing upset a copy while err was still held.
     - medium
     - The bench upsets copy 0 before each of the two edges after rst_n rises and expects err to stay clear at both.
     - ``tests/test_block.py``: the bench passes on the RTL and the routed netlist, and fails on a copy whose err takes its reset from the filter. The reviewer's copies with one and three stages and with the old RTL failed it as well.
   * - C3
     - The SDC gives rst_n an input delay like any data input, so the synchroniser's first flops get recovery checks from the port (3.77 ns of slack at tt) that mean nothing for an asynchronous release.
     - low
     - None: the release of rst_n is left bounded, as a block's sign-off asks of every input, and the SDC says that the check holds only for a release in step with clk. err's own release is timed from the second synchroniser flop.
     - ``block/orvote_tmr4.sdc``; OpenSTA on the final odb and SPEF gives err's recovery and removal slack from u_rst_s2 (4.63 ns and 0.28 ns at tt, run of 2026-12-23).

Review of the short delay line
------------------------------

The plan's or_tfilt_x1 had a delay line of long-channel inverters. It was built with minimum-length inverters instead (page "Cells", section or_tfilt_x1, gives the reason), and that change was read by one reviewer with no part in it, who ran ngspice on the extracted cell of the first short-line sizing. The cases below are that review's, with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Mismatch at ss, 1.08 V, -40 C: 40 samples gave a pass figure of 557 ps mean and 15.4 ps sigma, so three sigma reached 603 ps, over the 600 ps limit.
     - high
     - The line was resized on the extracted cell to move the margin toward ss, and the two narrowest NMOS were widened. Forty samples of the final cell gave 574 ps at three sigma with 5 fF on X.
     - One-off mismatch runs of 2026-12-22 (page "Cells"). A ``signoff sim`` of the filter bench with 40 samples at ss, 1.08 V, -40 C and 10 fF on X gave 549.6 ps mean, 9.6 ps sigma and 571 ps worst (2026-12-22). signoff does not sample it in every run, pending ``case:tfilt_bench_conditions``.
   * - R2
     - With the kit's sg13g2_buf_1 driving A the pass figure grew by about 25 ps, and four of 40 mismatch samples passed only above 600 ps.
     - high
     - The final sizing is judged both with 10 ps edges and with the buffer on A. The filter bench must drive A from sg13g2_buf_1.
     - The filter bench drives A from sg13g2_buf_1 and takes the width at the buffer's input.
   * - R3
     - The guard gate took its hold from X, so the pass figure grew with the load: 622 ps at 20 fF and 978 ps at 50 fF.
     - high
     - A hold inverter XH = !ZN now feeds the guard gate, so X drives only its load. The pass figure at 20 fF is 561 ps, and at three sigma it reaches 600 ps, so the datasheet must state the load.
     - The filter bench states 10 fF on X. At ss, 1.08 V, -40 C its pass figure was 541, 544 and 562 ps with 5, 10 and 20 fF (``signoff sim``, 2026-12-22).
   * - R4
     - Signoff judges the filter rows at tt and ss only, so the ff condition that the line is sized for is checked nowhere. A line widened throughout rejects 140 ps at ff and still passes the tt row.
     - medium
     - ``python -m orvote.bench.tfilt`` runs the filter bench at ff, 1.32 V, -40 C and fails below 150 ps.
     - ``make test``. The drawn cell gives 181 ps there, and the netlist of the fault tfilt_short_delay gives 106 ps.
   * - R5
     - The planted fault tfilt_short_delay, if it only removes two stages, is caught by 4 ps at tt, 1.32 V, -40 C, and not at all with the buffer on A.
     - medium
     - The patch removes D1 and D2 and skews the two stages left for a rising AD. Widening them evenly as far as the row allows reached only 139 ps.
     - ``signoff run --only faults`` printed "caught by spec:tfilt_reject: 131 ps (at least 150) at tt temp=-40 vdd=1.32" (2026-12-22).
   * - R6
     - Several texts became false: the plan's row still names long-channel inverters, the stack outcome cited 0.25 um devices, the README said "not drawn", and a generator comment named the wrong sizing corner.
     - low
     - The stack was run again on the new circuit and its outcome recorded, and the README, the generator and the page "Cells" were corrected. The plan itself is shared and is not edited here, so the page "Cells" records the change.
     - The README table regenerated from cells/backends.toml.
   * - R7
     - Two 150 ps glitches 30 to 50 ps apart reach X at ff, which a single-glitch bench cannot see. The long-channel line behaves the same.
     - low
     - The rules of the filter bench define a glitch as a single pulse after a quiet time longer than the line's delay.
     - The filter bench enters each pulse after 1 ns at its rest level, longer than the line's delay.

The reviewer found no fault in single-event strikes on the delay nodes (X moved at most 5.3 % of the rail for 30 and 100 fC), at the skewed corners fs and sf, or in leakage (133 pW at tt and 587 pW at ss on the first short-line sizing). The final sizing's worst state draws 181 pW at tt and 813 pW at ss in the leakage bench (signoff run of 2026-12-22).

Single cuts of the voter
------------------------

Each rail of or_maj3_x1 has four branches, and a cut in one of them is a drawing or manufacturing fault, so none of these rows changes the design. ``python -m orvote.studies.voter_cuts --arcs Y1 Z4`` planted each cut in layout and CDL alike (lvs matched in every copy) and ran signoff's fault check with the voter bench, and with arcs for the two branches that pass only a 1 (run of 2026-12-22). Y4 is also the planted fault maj3_cut_both, which every signoff run tries.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 20 34

   * - branch
     - failing case
     - severity
     - fix
     - covered by
   * - Y1 (B, C)
     - It passes only a 1, so at 011 and 111 Y rises through MP_RY alone. All 32 cases are right at tt, and at ss 011 entered from 100 is still wrong 2 ns later (30 of 32).
     - medium
     - none, a fault of the drawing
     - spec:maj3_codes at ss; arcs at tt (B to X rise 1546 ps against 1167 ps in the Liberty)
   * - Y2 (B, CN)
     - The only path that pulls Y low at 010, so 010 is wrong (28 of 32 at tt and ss).
     - high
     - none, a fault of the drawing
     - spec:maj3_codes
   * - Y3 (BN, C)
     - The only path that pulls Y low at 001 (28 of 32 at tt and ss).
     - high
     - none, a fault of the drawing
     - spec:maj3_codes
   * - Y4 (BN, CN)
     - The only path that pulls Y low at 000 and 100, which are wrong after a code of majority 1 (24 of 32 at tt and ss).
     - high
     - none, a fault of the drawing
     - spec:maj3_codes, and the fault maj3_cut_both in every signoff run
   * - Z1 (B, C)
     - The only path that pulls YN low at 011 and 111 (24 of 32 at tt and ss).
     - high
     - none, a fault of the drawing
     - spec:maj3_codes
   * - Z2 (B, CN)
     - The only path that pulls YN low at 110 (28 of 32 at tt and ss).
     - high
     - none, a fault of the drawing
     - spec:maj3_codes
   * - Z3 (BN, C)
     - The only path that pulls YN low at 101. At ss 001 is also still wrong 2 ns after entry (28 of 32 at tt, 24 at ss).
     - high
     - none, a fault of the drawing
     - spec:maj3_codes
   * - Z4 (BN, CN)
     - It passes only a 1, so at 000 and 100 YN rises through MP_RYN alone. All 32 are right at tt, and at ss 000 and 100 entered from codes of majority 1 are still wrong after 2 ns (25 of 32).
     - medium
     - none, a fault of the drawing
     - spec:maj3_codes at ss; arcs at tt (B to X fall 2293 ps against 1597 ps)

Y1 and Z4 are caught by the voter bench only at ss, where entering a code through the restorer alone takes just over 2 ns. The same run found that the 50 fC pulses drive the inputs well past the rails (A from -0.94 V to 2.12 V at tt). In the 12 cases where the pulse changes the majority the outputs may follow it before they settle, so those cases test settling only.

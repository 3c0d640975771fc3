Cells
=====

Every cell abuts the kit's sg13g2_stdcell row, takes data on transistor gates only and drives its outputs from a restoring inverter. The circuits follow the lecture "Transmission gate and Pass-Transistor Logic". This page gives each cell's circuit and the rules that its design and characterisation must keep. Only or_mux2_x1 is drawn so far, and the rules of the other cells are written here before they are built so that the work on them starts from the cases found in review.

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

Rules for cells not built yet
-----------------------------

or_tfilt_x1
   The delay line is sized at ff, 1.32 V and -40 C, where it is shortest, and not on typical silicon. The filter bench runs there as well as at the conditions of the specification, and with that same sizing the 600 ps pass limit is held at ss, 1.08 V.

or_mux2n_x1
   200 ps after the edge the pass node sits at least 50 mV above the output inverter's trip, at ss both at 125 C and at -40 C. A passed 1 is lowest when cold, because Vtn rises as the temperature falls. A bench on the extracted cell prints the node voltage and the trip at both temperatures, and its delay at ss, 1.08 V, -40 C.

Constraints of every flip-flop
   A setup, hold or recovery trial passes only when the cell captures the right value and its clock-to-Q is at most 10 % above its value with early, stable data at the same slew and load.

or_tmrdff_x1
   A setup, hold or minimum pulse width trial passes only when the slave nodes of all three copies hold the right value, and the worst copy's limit is written to Liberty. A limit found at the voted Q would let one copy keep the old value for a cycle, in which a single strike on another copy flips Q.

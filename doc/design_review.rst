Design review
=============

The plan was reviewed before any circuit was built, against the specification and the locked limits
only. Each finding below came with a failing case. The figures in the first table are the review's
own estimates, made on paper before any circuit existed; none comes from a run of this project.
The results of the runs are in the datasheet. Serious findings changed the plan, minor ones a
bench or a budget. A second set of cases, found later by reading the plan and the specification,
is in the second table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit's sf section has the fast NMOS and slow PMOS and fs the reverse, the opposite of its
       header. The first corners put writes at the easiest skew and had no slow-NMOS cold corner.
     - serious
     - Corners renamed: sf_hot (1.62 V, 105 C) for read stability, fs_cold (1.62 V, -40 C) for
       writes, read current and split.
     - Locked corners; tests/corner_skew.test checks the skew in every section the corners use.
   * - 2
     - Registers on clk_g put the address on the decoder after wl_en at ss, so a write opens the
       previous row with the bit lines driven.
     - serious
     - Registers on the free-running clk with ce as load enable. wl_en is launched from a replica
       flip-flop clocked by clk_g, through a copy of the predecode gate.
     - Rows address_margin and data_margin (access bench) at every corner; function and no_upset.
   * - 3
     - A synchronous reset on registers clocked by clk_g never sees an edge while the gate is
       closed, so the registers stay unknown.
     - serious
     - Registers on clk, reset with priority over ce. The clock gate takes ce and rst_n.
     - logic_reset (Icarus reset test with ce low, ce high, ce unknown and reset in mid-access),
       and the planted fault reset_below_ce, which it catches.
   * - 4
     - A latch set by the level of clk_g restarts while a long clock pulse is high.
     - serious
     - The access latch is an edge-triggered flip-flop (D tied high, clocked by clk_g) that the end
       of the chain clears.
     - Timing bench rows at 10%, 50% and 90% duty and with the clock stopped high.
   * - 5
     - Sixteen tail gates on each bit line raise its capacitance to 40 to 66 fF and the write
       energy to 4.6 to 6.6 pJ.
     - serious
     - Longer access device for the read ratio instead of wider tails. Energy rebudgeted at 5.2 pJ.
     - write_energy at tt.
   * - 6
     - The kit scales NMOS mismatch by a geometry factor, 55 mV at 0.42/0.15, which leaves the read
       SNM at 73 to 95 mV.
     - serious
     - Sigma from the kit's expression. Access device 0.42/0.3 (25 mV).
     - read_snm, 30 samples at every corner at 1.62 V.
   * - 7
     - With inputs at vdd the StrongARM's first-phase gain is near 1, so small latch devices give 13
       to 16 mV of offset.
     - serious
     - Larger input and latch pairs, tail sized for about 0.5 V of input overdrive.
     - sense_offset, 30 samples at every corner.
   * - 8
     - ngspice caps its step at TSTEP. The function bench could take 40 to 85 minutes a corner.
     - serious
     - TSTEP of 100 ps, PWL inputs through a source resistance, no planted fault on the function
       bench.
     - CPU time of the function bench in doc/design_notes.rst.
   * - 9
     - With ascending rows the first read of the second pattern expects the word that dout already
       holds, so a missing read is not seen.
     - minor
     - Second-pattern reads in the order 1 0 3 2 ..., and a read with no sae pulse counts 16 errors.
     - function bench.
   * - 10
     - A write bench that keeps the bit line low after the word line falls reads settled_pct high.
     - minor
     - The write bench releases and precharges as the macro does.
     - write bench.
   * - 11
     - The far column sees its word line last.
     - minor
     - split_mv is the smallest over the 16 columns.
     - access bench.
   * - 12
     - A wide tail does not hold a floating node. Pull-up leakage wins and the node drifts about
       1 mV/ns at ff.
     - minor
     - The hold bench loads the value whose tail is cut and prints the drift.
     - hold_low_bitline.
   * - 13
     - Standby leakage was not budgeted by device.
     - minor
     - hvt pull-ups, 7.8 nA a cell.
     - standby_leakage.
   * - 14
     - A sample whose smaller lobe vanishes could report the other lobe.
     - minor
     - A vanished lobe gives a negative SNM.
     - snm bench.
   * - 15
     - A failed operating point leaves latches metastable.
     - minor
     - Every cell and latch starts from an .ic.
     - Every bench.
   * - 16
     - The bit line stays low 2.5 to 3.7 ns in a write at ss.
     - minor
     - Budget of 4 ns.
     - Timing bench.
   * - 17
     - At ff the read swing exceeds 0.6 V when the word line closes.
     - minor
     - The word line falls at sae; the swing is counted in the read energy.
     - Timing bench.
   * - 18
     - The write pulse must be sized where the flip is slowest.
     - minor
     - Pulse at least twice the worst flip at fs_cold.
     - Row write_pulse_ratio.
   * - 19
     - Clock gate and register delays were 0.2 to 0.4 ns optimistic.
     - minor
     - Delays from the kit's Liberty.
     - read_access.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A checkerboard has two distinct words, so a dead address bit or two swapped data bits of the
       same parity pass the function rows while half the array is never used.
     - serious
     - Every cell of the addressed row is checked at the end of each write cycle and counted as an
       error if it does not hold its bit. The energy bench checks its random words the same way.
     - function and energy benches; energy_write_check.
   * - S2
     - The margins before wl_en and wen are measured on the synthesised logic netlist, not the
       routed one, so routing skew on addr_q could open a word line early.
     - serious
     - The benches take the routed netlist of the OpenROAD flow, and the flow bounds the arrival
       of addr_q, din_q and we_q against clk_g at its slow and fast corners.
     - flow_setup_slack (flow bench); address_margin and data_margin on the routed netlist
       (access bench); CI compares the committed netlist with the flow bench's rebuild.
   * - S3
     - No row ties the macro's own write pulse to the flip time with mismatch.
     - serious
     - A row for the macro's word-line width over the worst flip time with mismatch, at least 2.
     - write_pulse_ratio, at every corner with 30 mismatch samples.
   * - S4
     - The replica register can power up set and hold a word line open with the precharge on.
     - serious
     - The access flip-flop is cleared while rst_n and its registered copy are low, and it clears
       itself through its own chain.
     - startup_clears: the timing bench starts from the opposite latch states.

Review of the first macro
-------------------------

The schematic macro of commit 26d6bc1 was reviewed with single-bench runs. The findings are about
what the benches could see.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss every sample's offset was 3.25 to 4.0 mV lower from a stored 1 than from a stored 0,
       and the bench printed only the mean, so a latch that kept its old word over a band of a
       few millivolts would pass.
     - serious
     - The cause was slow regeneration at ss and -40 C, not the output latch's load (see the
       design notes). The NMOS latch pair is lvt and the PMOS pair 4/0.15, and on the extracted
       column the output latch is driven directly from both sides so that it flips inside the
       sae pulse. The bench prints both offsets, their gap and midpoint, and offset_mv is the
       history further from zero.
     - offset_history_gap (at most 1 mV, every sample, every corner), sense_offset on the worse
       history; tests/offset_bench.test has a stand-in with a 14 mV gap.
   * - R2
     - sense_offset judges a sigma, so a systematic offset from the layout would reach no figure.
     - serious
     - A row on the mean of the midpoint offset over the 30 samples.
     - offset_mean, within 2 mV at every corner, on the extracted column.
   * - R3
     - The write bench printed the upsets of the other cells with mismatch, but no row judged them.
     - moderate
     - A row on write.upsets, in the same runs as the write rows.
     - write_no_upset, ss and fs_cold, 30 samples.
   * - R4
     - The timing bench added the sixteen word lines before thresholding, so two rows opening
       together, or a glitch on a wrong row during the selected one, counted as one access.
     - moderate
     - Each word line is counted on its own. The selected row's rises past 50% are accesses, and
       a rise of any other row past 10% of vdd is a stray.
     - no_stray_row at every corner; tests/timing_bench.test has two rows together and a 0.3 V
       glitch.

Review of the signed-off macro
------------------------------

The macro signed off on the extracted column (commit 4224a36) was reviewed against its netlists,
benches, model and layout scripts, and its clean-clone CI was run. The plan of the drawn macro that
follows it was reviewed as well (P1 to P5), and the two findings that bear on this macro as it
stands are in the second table.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - write_energy was met by 25 fJ (5.9755 pJ against 6 pJ, eight words at tt, extracted column,
       sign-off run of a48125c) with the routed logic's wires left out, and the model's own
       typical parameters gave 6.40 pJ.
     - serious
     - The routed logic's netlist carries the flow's extracted wiring (ground and coupling
       capacitance from its SPEF). The energy bench writes 32 seeded random words and prints each
       word's energy, the largest and the read energy. The pull-downs and tails of the cell went
       from 0.84 to 0.5 um, which takes 6.8 fF off each bit line (see the design notes).
     - write_energy and the project goal energy.write_pj at most 5.7 pJ, both at tt with the
       logic's wires; energy.word_max_pj and energy.read_pj printed; read_snm, bitline_split,
       read_access, write_flip and hold_low_bitline on the narrower cell.
   * - R6
     - model_agreement could not fail. The model's read was gate_ns + sae_ns + a sense delay,
       each measured with the loads and edges of the transistor read it was compared with, so
       C_bl doubled, C_bl ten times and I_read halved all left the typical read at 1.9010 ns.
       Energy was not compared.
     - serious
     - The model computes the split at sae from I_read / C_bl and the sense delay from the split
       by regeneration, t0 + tau ln(vdd / split), with I_read and C_bl from the column alone and
       t0 and tau from the sense amplifier at two splits. The model bench compares the model with
       an independent read (rows 3 and 12, random words, sixteen observed columns) on read
       access, split and write energy.
     - model_agreement on the independent read at every corner; the project rows
       model_split_agreement and model_energy_agreement (15 %) on the same runs;
       tests/model_sv.test (C_bl doubled and I_read halved move
       read_ns by the equations' amount); the timing-generator fault caught by model_read (model
       bench on a patched copy at ss).
   * - R7
     - The 19.14 um^2 cell is larger than the kit's latch, and sixteen columns (9,368 um^2) exceed
       a latch register file of kit cells.
     - serious (product)
     - A thin cell, a compact sense amplifier and sixteen columns drawn at pitch.
     - Not covered yet: the dense array is the next step of the drawn macro, with the cell,
       column and array areas as goals.
   * - R8
     - wordline_after_sense (24 ps at ff, timing bench, schematic, sign-off run of a48125c) and
       bitline_before_wordline raced two unrelated paths,
       and both were measured only on the timing bench's schematic slice with lighter bit lines.
     - moderate
     - The read word line is closed by a gate on sae itself, so it falls after sae by
       construction. The access bench measures both orders at the far column (column 15) on the
       extracted columns.
     - wordline_after_sense_far and bitline_before_wordline_far (access bench, every corner,
       extracted column); the timing bench keeps its own rows.
   * - R9
     - The offset bench drove the bit lines through 2 kOhm from ideal sources, which restored the
       sense amplifier's kickback within about 120 ps where a real bit line floats, and sae came
       from a kit inv_2 with a sharp edge rather than the timing generator's driver and its line.
     - moderate
     - The bit lines float after the column's own precharge is released by the timing
       generator's pre_n stage. A cell of the column sets the split through a word-line pulse, and
       the split is measured at sae. sae comes from a copy of the timing generator's sae path on
       the drawn line, with the other fifteen columns' load.
     - sense_offset, offset_history_gap and offset_mean on the new offset bench, 30 samples at
       every corner, extracted; tests/offset_bench.test on stand-in cells.
   * - R10
     - The timing crossings had not been rerun after the sae driver was widened. At sf, 1.62 V,
       -40 C the word line closed 0.58 ps before sae (timing bench, schematic, commit 4224a36).
     - moderate
     - The causal close of R8, then the timing bench rerun at the seven crossings (design notes,
       Crossing corners).
     - wordline_after_sense_sf_cold, the timing deck at sf, 1.62 V, -40 C in every sign-off run.
   * - R11
     - The rows table named standby_leakage's source "extracted column", the whole circuit, while
       the leakage bench holds the sixteen columns alone.
     - minor
     - The source reads "array of 16 extracted columns", and the datasheet says what the row
       leaves out.
     - tests/datasheet_rows.test
   * - R12
     - Kit cells ran from plain netlists without junctions or wiring: model and reference read
       agreed, both a fifth fast; write energy read 1 pJ low.
     - serious
     - Kit cells extracted everywhere, model remeasured, own fast-clearing delay stages.
     - model_agreement, access_in_cycle, write_energy (pending), tests/kit_cells.test

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P3
     - Write energy would cross 6 pJ once the logic's and the top's wires were in: each femtofarad
       of bit line costs 0.052 pJ a word, and a thinner column alone still leaves 45 to 50 fF.
     - serious
     - The energy is budgeted bottom-up with the logic's routed wires now, the 6 pJ limit is held
       at every step with a 5.7 pJ goal, and capacitance is taken from the bit line first.
     - write_energy and the energy.write_pj goal at tt, with the logic's wires.
   * - P5
     - CI failed on two cores: signoff started seven 3 GB runs at once, which took each function
       run past its own 40-minute time-out.
     - serious
     - make test runs as many at once as the smaller of the cores and the available memory over
       3.3 GB. The offset and write_pulse benches were made lean, and .ci/run prints its wall and
       CPU time.
     - The CPU time that .ci/run prints (design notes, CPU time).

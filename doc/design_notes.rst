Design notes
============

These notes keep what we learned while building the macro: the facts that sized it, each design
failure with its cause and fix, every attempt on a missed row, and the CPU time of the benches.
Every figure names the bench and corner that made it and says whether it comes from the schematic,
the extracted column or the real-number model. The figures of the design failures and of the attempts
were read off single runs made while designing, on the design of that time, with the bench named
where the run was one of the project's benches; those runs are not kept, and only the sign-off
run's figures are remade by CI.

Corner skew of the kit
----------------------

The kit's corner sections are skewed the other way from what the library header says. A 1/0.15
device at 1.8 V and 27 C gives these drain currents, and tests/corner_skew.test checks them within
2% on every run of the tests:

.. list-table::
   :header-rows: 1

   * - Section
     - nfet_01v8 (uA)
     - pfet_01v8 (uA)
   * - tt
     - 476
     - 183
   * - sf
     - 514
     - 159
   * - fs
     - 438
     - 207

So sf has the fast NMOS and slow PMOS, and fs the reverse. The read-stability corner is sf_hot,
where a weak pull-up and a strong access device pull the inverter trip point and the disturbed low
node toward each other. The write corner is fs_cold, where a slow access device has to beat a fast
pull-up.

Sizing
------

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Reason
   * - bitcell
     - pull-ups pfet_01v8_hvt 0.42/0.15, pull-downs and tails 0.5/0.15, access 0.42/0.3
     - Pull-down plus tail against the long access device gives a read ratio of about 1.2. The
       long access device has 25 mV sigma Vt instead of 55 mV, so the read SNM holds at 119.6 mV
       (mean minus 3 sigma, sf_hot, 1.62 V). The tails were 0.84 um with a ratio of 2 and are
       narrow for write energy (see Missed rows). hvt pull-ups set the standby leakage.
   * - precharge
     - pull-ups 1.0/0.15, equaliser 0.42/0.15
     - restore of a written bit line in 0.70 ns or less at ss (write bench, 30 samples, sign-off
       run of 471cf81)
   * - write_driver
     - 2.0/0.15 stacks, 0.42/0.15 cross-coupled keeper, hvt data inverter
     - the driven bit line reaches 10% at least 0.145 ns ahead of the word line, at ff (timing
       bench, sign-off run of 471cf81)
   * - row_decoder
     - NAND2 and NAND3 predecode, NOR2 with a 3 um series PMOS stack, 2/1 and 4/2 driver
     - wl_en to the word line 0.33 ns at ss, budget 0.55 ns (timing bench, sign-off run of 471cf81)
   * - timing_gen
     - kit flip-flop as access latch, transistor replica of the address inverter and predecoder
       (the predecode gate and its load at half scale), five delay stages of four inverters with
       0.42 um devices, L = 0.27 to 0.66 um in the two middle inverters, sae driver 12/6 um behind
       5/2.5 um
     - the replica holds wl_en at least 0.40 ns behind the settled address at every corner, least
       at ff (timing bench, sign-off run of 471cf81); 0.458 ns in the whole macro (access bench,
       same run). The sae driver holds sae ahead of the word line's close with the drawn sae
       line (see Design failures). The delay stages give about the rising delays that the kit's
       clkdlybuf4s cells gave from their plain netlists (0.22, 0.37, 0.41, 0.42 and 0.14 ns at
       tt, the first a little longer; a one-off schematic deck of the five stages with a kit gate
       on each tap, not kept) and clear in about half that time (see Design failures).

The bit line carried 58.9 fF on the extracted column at tt and 59.0 fF at fs_cold, against
30.6 fF of devices on the schematic, to which the schematic used to add a 10 fF wire estimate
(bitline bench, from the charge of a full swing with the column idle, run by `make bitline` on
the circuits of commit ae3cf66, extracted and schematic; no row judges it, so CI does not run it).
With the 0.5 um pull-downs and tails it carries 52.1 fF at tt (bitline bench, extracted column,
commit 03a943a). The model bench
measures C_bl and the read current at every corner on the extracted column (see Model). Its read
current is the bit line's mean discharge from the word line's rise to sae, so it is lower than the
76 uA (fs_cold) and 97 uA (tt) of peak current that a one-off run on the schematic column gave
during sizing; that deck is not kept.

Layout
------

The column is drawn by layout/column.tcl in Magic from the kit's device generators, under the
logic rules. It is a stack of four blocks that abut with no routing between them: the sense
amplifier at the bottom, the write driver, the sixteen cells and the precharge at the top. Every
block is 6.00 um wide and carries the same five vertical metal2 tracks (vss, bl, vdd, blb, vss),
mirror-symmetric about the centre line, so bl and blb have the same neighbours and the same vias
over the whole column. Word lines run across each cell on metal3 and the control lines on metal1,
all reaching the left edge where the decoder and the timing generator sit. The instances keep the
schematic's names (Xcell0 to Xcell15, Xwd, Xpre, Xsa) and q and qb are labelled in the cell, so the
flat extraction keeps the nets that the benches probe (xcell3_q).

The sizes below are those that `make layout` draws on commit ae3cf66.

.. list-table::
   :header-rows: 1

   * - Block
     - Height (um)
     - Area (um^2)
     - Arrangement
   * - bitcell
     - 3.19
     - 19.14
     - Odd rows are flipped, so neighbours share the supply rail, the n-well strip and the well
       tap. Each tail shares its drain contact with its pull-down, so the two must be equally
       wide. Both tails sit on the side of the bit line that gates them.
   * - sixteen cells
     - 51.04
     - 306.2
     - Both ends of the array are the cell's bottom edge, which keeps clear of the blocks above
       and below.
   * - precharge
     - 2.79
     - 16.7
     - The pull-ups lie under the bit-line tracks, the equaliser between them, on one pre_n poly
       line.
   * - write driver
     - 5.59
     - 33.5
     - The two 2 um stacks are mirror images about the centre line; the keeper's cross-coupling
       runs on metal3.
   * - sense amplifier
     - 38.16
     - 229.0
     - The input pair is eight 2 um fingers in two rows (inr inl inl inr over inl inr inr inl), so
       a half turn maps the pair and its wiring onto itself. The latch pairs are mirror images
       side by side. The output stage sits on the far side, one half on each side of the centre
       line. The block is placed upside down, so the input pair is next to the write driver and
       the bit-line tracks end just past it.
   * - column
     - 97.58
     - 585.5
     - 6.00 um wide; DRC clean in KLayout's deck and Magic's full rules, LVS matched
       (`signoff run signoff/column.toml`).

The cell is large for an SRAM cell because it is drawn under the logic rules from generated
devices, each with its own contacts, and eight devices sit in one row pair. The sense amplifier is
39% of the column, so a longer column (the 64-row bank) shares it better.

Only one column is drawn. Two columns placed side by side at the 6.00 um pitch fail DRC on their
common edge (the precharge n-wells come 1.2 um apart, the corner taps of the precharge and the
metal1 of the control lines clash), and pre_n, wen and sae do not yet run through to the right
edge, so the sixteen columns of the macro are not yet a drawn array. The kit's sky130_sram_macros
folder on Magic's search path holds cells named sense_amp and write_driver, so the scripts create
those cells in memory and never load the kit's.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The offset found from a stored 1 was 3.25 to 4.0 mV below the one found from a stored 0 in
       every sample at ss (offset bench, 30 samples, sign-off run of 471cf81), and the bench
       printed only their mean.
     - Not the output latch's load. With the stored state changed, xl and xr followed the same path
       to five digits (offset bench deck at ss, no mismatch). At ss and -40 C the latch pairs
       regenerated so slowly that an input under about 2 mV was still undecided when sae fell
       1.3 ns later, and an undecided read leaves dout at its old word. A NAND latch behind two
       inverters, tried first, left the gap at 4.0 mV (same deck).
     - NMOS latch pair lvt and PMOS latch pair 4/0.15 (was regular 5/0.25 and 3/0.2). The gap is
       0 to 0.125 mV at ss and 0 at ff, and the bench now prints both histories, their gap and
       their midpoint (offset bench, 30 samples each, on the working tree before the layout).
   * - On the first extraction of the drawn column the sense amplifier took 0.95 ns (read 1) and
       1.14 ns (read 0) from sae to dout at ss, and the offsets from the two stored states were
       2.3 and -25.9 mV (offset bench on the extracted column, ss, no mismatch).
     - The NOR output latch raised qn through two series hvt PMOS, and the drawn wiring added
       5.5 fF on setp and rstp and 7 fF on q and qn. A read whose latch had not flipped when sae
       fell left dout at its old word.
     - Each latch node is pulled down directly by its driver and pulled up through an inverter of
       the other driver, with a weak keeper (0.50 and 0.51 ns at ss on the schematic, offset
       bench, no mismatch), and the output stage was drawn again, closer to the drivers.
   * - The first sign-off run on the extracted column (commit 324840b) lost two function runs and
       one access run, each ended by the kernel.
     - Each whole-macro ngspice run holds about 3 GB, since every kit device instance carries its
       own copy of the binned models, and eight runs at once exceed the 24 GB of the machine.
     - make test runs signoff with six cores.
   * - The whole-macro decks stopped at their first .ic line on the extracted column.
     - signoff maps a probe path such as xcol.xcell5.q onto the flat extraction (xcell5_q) only
       where the deck instantiates the column itself. In the macro decks the columns sit one
       level down, under xdut.
     - scripts/macro_benches.tcl names the inner nets of a column as the extraction does
       (xdut.xcol3.xcell5_q). Those decks now need the extracted column and no longer run on the
       schematic one (signoff sim --schematic).
   * - The write and hold benches gave no figure on the extracted column.
     - Their loops built probe paths from the loop index, which signoff cannot map.
     - The decks copy each cell node into a plain vector once, by its literal path, and the loops
       index those.
   * - The first drawn sense amplifier had a systematic offset of about 15 mV (a one-off deck on
       the sense amplifier's own extraction, no mismatch, tt; the deck is not kept).
     - sae reached the StrongARM from one side only, so it coupled more into one half.
     - sae runs across the whole block, and later each half took it on its own metal3 riser,
       since a full-width upper sae bar still coupled 0.16 fF more into xl than into xr.
   * - Drawing the two latch pairs common-centroid too raised the systematic offset to about
       5 mV and the delay by 0.1 ns (the same kind of one-off deck, not kept).
     - The nested bars loaded xl and xr with 24.6 fF, 8 fF of it between them.
     - The latch pairs are mirror images side by side; only the input pair is common-centroid.
   * - The extracted column read a mean offset of +1.2 to +1.7 mV over 30 samples against
       about -0.6 mV on the schematic (offset bench, sign-off run of 324840b).
     - Small wiring differences between the halves, read from the extraction: bl and blb to the
       tail 0.52 against 0.47 fF, dl and dr to the tail, sae to dl and xl, and the supplies on xl against xr.
     - Every coupling balanced in the drawing (the tail spine runs past both input rows, sae
       risers over the vss tracks, vdd shields between xl and xr). The mean is now -0.58 to
       -0.84 mV (sign-off run of ae3cf66).
   * - The first write-driver drawing landed on top of another cell.
     - The kit's sky130_sram_macros folder, on Magic's search path, has cells named
       write_driver and sense_amp, and a plain load read the kit's.
     - The scripts create those cells in memory, never by load.
   * - The write driver leaked about 100 nA a column at ff in standby (sizing run).
     - Its data inverter had a regular-Vt PMOS, off with full Vds while din rests high.
     - The PMOS is hvt.
   * - The hold bench read zero drift on the floating node.
     - Its window opened while bl was still falling, and the fall couples qb about 69 mV below vss.
     - The window opens 0.5 ns after bl settles. The drift is then 0.7 mV over 9.5 ns at ff.
   * - A DC sweep that forced a latch node through a few hundred ohms snapped near the metastable
       point.
     - The forcing resistor formed a loop with the latch.
     - The snm bench forces each node through 1 ohm while it is swept and 1e15 ohm otherwise.
   * - The sense amplifier's offset followed the previously read word (36.6 mV at tt, sense
       amplifier sizing run).
     - xl and xr drove the output latch directly, and the side whose latch output had to move saw
       its Miller charge.
     - Inverters isolate xl and xr from the output latch.
   * - Both output-latch drivers fired at fs_cold, with a 24 mV mean offset (sizing run).
     - Regeneration was slow (latch pairs at L = 0.5), so xl and xr sat together near 0.8 V.
     - Each driver is now a PMOS gated by its own side that passes the other side, so it rises
       only once one side is low and the other still high. The gap between the two stored
       states is now 1 mV or less, 4 mV in one ss sample.
   * - The sense amplifier took 1.05 to 1.19 ns from sae to dout at fs_cold (sizing run).
     - Long channels in the latch pairs and a weak inverter into the output latch.
     - Latch pairs at L = 0.25 and 0.2, the pass-device drivers, tail 3/0.15 (0.57 to 0.60 ns).
   * - The sense amplifier leaked about 360 nA at ff in standby (sizing run).
     - A 2 um regular-Vt output PMOS and the NOR latch PMOS sat off with full Vds.
     - Every PMOS that is off in standby is hvt (1.7 nA at ff, sense amplifier alone, sizing
       run).
   * - The driven bit line reached 10% only 0.06 ns ahead of the word line at tt (timing bench).
     - The wen path was slow and t_open too early.
     - A single NAND3 and one 6/3 inverter for wen, and a longer first delay cell.
   * - The word line fell 34 ps before sae rose at tt (timing bench).
     - The read-off tap was too early.
     - A buffer on the read-off tap. The word line then fell 22 to 40 ps after sae at the five
       corners, but only 6 ps after it at sf, -40 C (see Crossing corners).
   * - The word line fell only 5.5 ps after sae at tt once sae was made to end at t_release
       (timing bench).
     - One buffer was no longer enough delay on the read-off tap.
     - Two buffers on the read-off tap; 56 ps or more at the five corners and 68 ps at sf, -40 C
       (timing bench).
   * - write_pulse_ratio missed at ss: 1.79, 4 of 30 samples under 2 (write_pulse bench).
     - A bench artefact: the one din register drove all sixteen write drivers, so din rose
       slowly, the driver of the column under test pulled both bit lines low for a while and the
       flip of the written 1 stretched to 0.8 ns.
     - The fifteen other write drivers take their data from a source of their own, as each column
       has its own register in the macro. The row is then met at every corner, worst 4.28 at tt
       (write_pulse bench, 30 samples a corner).
   * - A pre_n pulse came out with the latch powered up set and clear high.
     - pre_n followed the latch alone.
     - pre_n is gated by clear.
   * - dout did not change in the macro's reads with the second sense amplifier.
     - sae lasted 0.42 ns at tt (timing bench), less than the time its output latch needs.
     - sae now falls at t_release, two delay cells after t_sense.
   * - The access bench's split measure failed.
     - ngspice's control-mode meas does not take a differential v(a,b) of saved vectors.
     - The deck forms bl minus blb as a vector first.
   * - The first function run read a checkerboard word that dout already held.
     - The .ic of the output latches named the wrong nodes, so dout started on the first word.
     - Every bench sets the output latch through its nodes q and qn.
   * - The function bench took 23 minutes at tt.
     - ngspice's default sparse solver.
     - KLU, which is about twice as fast on the whole macro (13 minutes at tt; see CPU time).
   * - Yosys mapped the enable muxes to low-power isolation cells.
     - abc chose lpflow cells from the Liberty file.
     - The synthesis script marked lpflow and probe cells as dont_use. The OpenROAD flow now does
       the synthesis, and the platform's own dont_use list holds the same cells.
   * - With the routed netlist of the stock flow, a random word write took 7.465 pJ at tt (energy
       bench, extracted column, one run on the flow's first netlist), against 5.976 pJ with the
       netlist straight from Yosys.
     - The flow built a clock tree of six clkbuf_16 with a dummy load for 22 registers, put a
       buffer on every input and 44 dlygate4sd3 hold cells on them. The tree delayed the
       registers' clock but not the clock gate's, so inputs that may change at the edge needed
       the hold cells. A tree of clkbuf_2 only, tried next, took 53 hold cells and missed the din_q
       bound against clk_g by 0.133 ns.
     - No port buffers and no clock tree (DONT_BUFFER_PORTS, and CTS pointed at clk_g, which has
       no sinks inside the block). The routed netlist is the synthesis' 67 cells, placed and
       routed: 5.976 pJ at tt and margins of 0.458 and 0.374 ns at ff (energy and access benches,
       extracted column, on that netlist).
   * - With the wiring of the routed logic in its netlist, a random word write took 6.065 pJ at tt,
       above the 6 pJ limit (energy bench, 32 words, extracted column, commit 0444745).
     - The routed logic had entered the benches without its wires, and the row was met by 25 fJ.
     - Pull-downs and tails of the cell 0.5 um wide instead of 0.84 um: 5.694 pJ (see Missed rows).
   * - The first logic netlist with wiring (commit 0444745) held 12.0 fF of the block's 23.9 fF of
       coupling, and 53 capacitors that joined a net to itself.
     - OpenRCX lists a coupling under each of its nets, sometimes with the other net's node first,
       and the reader took the net of the section for the first node.
     - Both nodes of a coupling are looked up, the two listings must agree, and a coupling of a
       net to itself fails (tests/spef.test).
   * - With the drawn sae wiring (9.5 fF a column, summed from the extraction) in the timing
       bench (schematic blocks), the read word line closed 0.094 ns (ss) and 0.049 ns (ff) before
       sae rose.
     - The 6/3 um sae driver had been sized for the schematic's 12 fF of sae wire in all. The
       drawn line carries 152 fF of wiring besides the sixteen sense amplifiers.
     - The last two sae stages twice as wide (12/6 and 5/2.5 um). The word line now closes
       0.024 ns (ff) to 0.057 ns (fs_cold) after sae rises (timing bench with the drawn wiring,
       schematic, each corner, on the circuits of commit 028d180).
   * - The timing bench at sf, 1.62 V, -40 C (a crossing corner, commit 4224a36) gave the read word
       line closing 0.58 ps before sae rose, and 15 ps after it at ff, 1.98 V, -40 C.
     - The word line was closed by a tap of the delay chain behind two buffers, and sae by its own
       driver with the load of sixteen sense amplifiers. The two paths share nothing, so their order
       moved with the corner.
     - The read word line is closed by a NAND of sae itself and the read flag, so it cannot fall
       before sae has risen on the line that reaches the sense amplifiers. The two buffers are gone.
       The word line now falls 0.31 to 0.69 ns after sae at every crossing corner (timing bench,
       schematic, commit d19e1b5), and the access bench judges the order at the far column on the
       extraction.
   * - The model bench's own transistor read (extracted column among load columns) was 9.7% to
       11.1% faster than the access bench's (extracted column, sign-off run of ae3cf66), 1.868
       against 2.10 ns at tt.
     - Its fifteen load columns were schematics without the drawn wiring of sae, pre_n, wen and
       the word lines.
     - The bench sums the wiring capacitance of those nets in the extracted column it is given
       and adds it to each load column: 2.040 ns at tt against the access bench's 2.10 ns (both
       before the sae driver was widened).
   * - A sign-off run of the macro with eight runs at a time lost three whole-macro runs to the
       kernel's out-of-memory killer.
     - Each whole-macro run holds about 3 GB, and signoff starts the runs in the order of the
       rows, so the five function runs and three access runs started together (24 GB).
     - make test runs seven at a time (21 GB at the start). Eight only fit with smaller runs.
   * - model_agreement could not fail. C_bl doubled, C_bl ten times and I_read halved all left
       the model's read at 1.9010 ns (typical parameters of commit 4224a36, read bench in Icarus).
     - The model's read was gate_ns + sae_ns + a sense delay, each measured with the loads and
       edges of the very transistor read it was compared with; I_read, C_bl and the offset only
       decided the bit's value.
     - The sense delay follows from the split at sae by regeneration, with t0 and tau from the
       sense run, and the model is compared with an independent read of other rows and random
       words through sixteen observed columns, on the split and the write energy as well (see
       Model).
   * - The operating point of the model bench's read and timing decks went into dynamic gmin
       stepping and took 68 of the read's 124 s at tt (old decks, one-off runs).
     - The lean columns' .ic lines on their cells and sense-amplifier latches. The decks without
       them found their operating point directly.
     - The logic run and the independent read start from their .ic values (uic), and the reset
       cycle settles the logic. On the old read deck this moved the read of 1 by 6 ps and the
       read of 0 by under 0.1 ps.
   * - A 100 ps step limit halved the time of the old read deck but moved both reads by about
       70 ps at tt (one-off run).
     - Too few points on the clock and sense edges.
     - The model decks keep their 25 ps limit.
   * - The model's split at sae was 5% below the transistors' (373 against 394 mV, independent
       read at tt, first run of the bench).
     - I_read came from the low bit line's drop below vdd. The release of pre_n lifts both bit
       lines, so the drop understated the split.
     - I_read comes from the split at sae (384 mV at tt).
   * - The first offset search on floating bit lines repeated one read until it ran out of reads
       in 2 of 30 samples (offset bench, ff, extracted column).
     - A read replaced a bracket end only when its split was closer to the other end, and short
       word-line pulses that do not open the cell all give the same split.
     - A read inside the bracket always replaces the end on its side, by control, and the search
       ends when the two splits are within 0.125 mV in either order.
   * - The model bench stopped on its logic deck once the read word line was closed by sae
       (`make model-params`, tt, commit 46cbb6b): unknown subcircuit sky130_fd_sc_hd__buf_1.
     - The decks drive the macro's inputs through buf_1, which had come in with the timing
       generator's two read-off buffers. With those gone, no cell of the netlist brought it.
     - The bench reads the kit cells that its decks and its own script name, and copies from the
       kit every one that the netlist does not define, so a cell leaving a block can no longer
       leave a deck without it.
   * - A 0.2 ns step limit in the access bench, tried to save CPU, moved read_access at ss from
       2.970 to 3.352 ns and saved no time (10.3 min of CPU either way; access bench, ss,
       extracted column, commit d19e1b5 and a one-off change of it).
     - The time goes into the many short steps on the edges, which the limit does not touch, and
       the coarse points between edges misplace the crossings.
     - The access bench keeps its 50 ps limit.
   * - The first clean-clone CI run of this work (commit a4ada71) met every row and caught every
       planted fault, but ended SIGNOFF FAIL on the write-energy goal.
     - The goal named the bench's figure (energy.write_pj), and signoff judges goals on the
       figures of the run's rows, where it is spec.write_energy. signoff sim, used while
       designing, does not judge goals, so nothing showed it earlier.
     - The goal names spec.write_energy, the same figure at tt.
   * - The offset search ran out of reads in 2 of 30 samples at fs_cold once the narrower cell
       was merged (offset bench, extracted column, commit 2eccee3).
     - Near the decision the split at sae jumps by about 0.3 mV when the pulse width changes by
       a femtosecond, because the time steps shift, so the bracket of splits never came under
       0.125 mV and the search repeated the same two reads.
     - The search also ends once the bracket of pulse widths is under 3 fs, and the bench prints
       the wider of the two final brackets (offset_bracket_mv, at most 0.29 mV at fs_cold).
   * - With a 30 ps step limit the offset moved by up to 0.5 mV against a 5 ps limit (offset
       bench, ss, samples 3 and 9, extracted column, one-off runs).
     - The StrongARM's first phase builds a differential of a few microvolts, which ngspice's
       default truncation-error tolerance lets drift at large steps.
     - trtol=1 on the 30 ps limit: within 0.2 mV of the 5 ps runs at 40% of their CPU time.
   * - Every tran of the offset bench spent about 170 Newton iterations on its operating point.
     - With all sixteen cells set by .ic, Newton from the starting point does not converge under
       KLU, and ngspice falls back on gmin stepping after 100 iterations.
     - .options noopiter goes to gmin stepping at once (about 70 iterations); the write_pulse
       bench does the same.
   * - A lean write_pulse deck with schematic cells on the extracted bit-line capacitance flipped
       the written cell in 0.197 ns at tt against 0.264 ns for the drawn column (no mismatch).
     - The drawn cell's q and qb carry 1.2 and 1.7 fF of wiring that the schematic lacks, and the
       difference between them makes the write of 0 the slower one.
     - The two written cells sit in two extracted columns, so the flip is the drawn cell's.
   * - Every bench took the kit's standard cells from the kit's plain SPICE netlists, which give
       no junction areas and none of the cells' own wiring. A clkdlybuf4s25_1 driving another
       took 0.162 ns there against 0.248 ns from the cell's layout extraction, and the kit's tt
       Liberty gives 0.217 to 0.250 ns around that case. With the cells extracted, a random write
       took 6.6434 pJ at tt against 5.6662 pJ (energy bench, extracted column, commit f84b346
       against the CI run of f01bcac), the model read 1.919 ns against 2.401 ns on the
       transistors (model_agreement 20.08 %, model against extracted column, model bench at tt, commit
       f84b346), and the
       access took 8.797 ns at ss against the 8 ns of access_in_cycle (timing bench, schematic
       blocks, ss, commit c59e058).
     - The model's parameter runs and the transistor read that model_agreement compares it with
       took the same plain cells, so they agreed while both were about a fifth fast, and the
       energy bench took them too. signoff simulates a kit cell's layout extraction only where
       the cell has a [[cell]] entry that asks for it, and a listed parent (timing_gen,
       sram16x16_ctrl) hides its children's layouts.
     - Every kit cell that a bench of the macro holds has an entry with parasitics = "c"
       (tests/kit_cells.test), the decks include the timing generator and the routed logic
       instead of listing them, and the model bench stops if its netlist lacks an extracted kit
       cell. The model's parameters come from the same cells, and model_agreement is 1.19 % at
       tt (model bench, commit c59e058).
   * - access_in_cycle missed at ss once the kit cells were extracted: 8.797 ns against 8 ns
       (timing bench, schematic blocks, ss, commit c59e058), with the bit-line split at sae 919.9 mV and the driven
       bit line under vdd/2 for 4.25 ns in a write.
     - The clkdlybuf4s cells of the delay chain ran about 40% slower with their parasitics, and
       the chain cleared at the end of the access as slowly as it had run, through the same six
       cells.
     - Own delay stages in spice/timing_gen.sp: four inverters, the second with a long PMOS and
       the third with a long NMOS, so a stage delays a rising edge and passes a falling one in
       about half the time. Their lengths give the rising delays of the plain kit cells, and one
       stage replaces the two cells from t_open to t_sense, whose middle tap nothing used.
       access_in_cycle is 6.049 ns at ss (timing bench, schematic blocks, commit f9c126a), and
       with the half-scale replica the timing generator's supply takes 1.2454 pJ a write at tt
       against 1.4940 pJ (energy_split bench, extracted column, same commit against f84b346).
   * - With the new delay stages the timing bench counted an extra access at two crossing
       corners, ss at 105 C and sf at -40 C (no_extra_access 1, timing bench, schematic blocks,
       `make crossings CROSSING_BENCHES=timing`, commit f9c126a).
     - At power-up with the access latch set and clear high, the latch takes about 0.25 ns to
       reset, and the replica output pulses for that long. The kit delay cell had swallowed the
       pulse; the first new stage passed it to t_open, and wl_en rose past mid-supply.
     - The wl_en gate is a NAND4 that also takes clear_n, so no word line can open while the
       generator is cleared, whatever the chain does. The first stage is a little longer
       (L = 0.31 um), which also widens the driven bit line's lead over the word line.
   * - The timing bench stopped on its first .ic line once the kit cells were extracted.
     - It set the access latch, the clock gate and the registers through inner nodes named as in
       the kit's plain netlist (a_1108_47#). The extraction names the same nets without the #.
     - The deck names them without the #.

Missed rows
-----------

write_energy (6 pJ at tt)
  Attempt 1: the first extraction of the column, 6.231 pJ (energy bench, tt, sign-off run of
  324840b). The bit line carries 58.9 fF on the extraction against 30.6 fF of devices on the
  schematic (bitline bench, tt), and the schematic's 10 fF wire estimate was far short of the
  28 fF that the drawn tracks add. Attempt 2: the sense amplifier placed upside down, with its
  input pair next to the write driver and the bit-line tracks ending at the pair, and its
  wiring balanced (bit-line wiring 31.4 fF down to 26.8 fF, read from the extraction):
  5.975 pJ (energy bench, tt, extracted column, commit ae3cf66). The row is met with 0.4% to
  spare. Further savings would come from the sixteen tail gates on each bit line or a narrower
  input pair, neither tried yet.

write energy goal (5.7 pJ at tt)
  The project holds write energy 5% under the specification's limit with the logic's wires in
  place. The starting point is 6.0652 pJ mean and 6.3044 pJ for the largest word (energy bench,
  32 words, tt, extracted column with the routed logic and its wiring, commit 0444745). To see
  where it goes, the first 8 words of the same sequence were run once with each block on its own
  supply (a one-off deck made from the energy bench, 0.25 ns step, same commit):

  .. list-table::
     :header-rows: 1

     * - Supply of
       - Write (pJ)
       - Read (pJ)
     * - interface logic
       - 0.97
       - 0.54
     * - timing generator, with the pre_n, wen and sae lines that it drives
       - 1.31
       - 2.18
     * - row decoder and word lines
       - 0.42
       - 0.40
     * - sixteen columns
       - 3.40
       - 6.41
     * - total
       - 6.10
       - 9.53

  Each femtofarad of bit line costs 0.052 pJ a word, so the sixteen 58.9 fF bit lines account for
  3.05 pJ of the columns' 3.40 pJ. Of the devices that do not set the read ratio, each column puts
  4 um of write-driver gate and 0.6 fF of wire on wen, 2.4 um of precharge gate and 0.8 fF of wire on
  pre_n, and 3.3 um of gate and 1.9 fF of wire on din (read from the extraction). Together wen and
  pre_n come to about 0.7 pJ a write by estimate from those widths. Cutting their devices by the
  12% that the lighter bit line allows would save about 0.05 pJ, too little for a redrawn driver
  and precharge. The din lines toggle on half the bits of a random word and cost less. The sense
  amplifier's input pair is about 5 fF of each bit line (30.6 fF of devices less the tails, access
  drains, precharge and driver), worth 0.26 pJ, but isolating it needs two pass devices, a control
  line and a redraw of the densest block, so it is left for the compact sense amplifier of the
  next step. That leaves the tail gates, about 20 fF of each bit line.

  Attempt 1: pull-downs and tails 0.6 um (both must be equally wide because they share a drain
  contact). 8 words of the sequence: 6.103 pJ before, 5.831 pJ after (one-off deck, 0.25 ns step;
  5.808 pJ with a 50 ps step), bit line 54.1 fF (bitline bench, tt), read SNM 161.7 mV (snm bench,
  sf_hot, 30 samples, schematic), on the working tree of commit 0444745 with the change. Scaled to
  the 32 words this gives about 5.79 pJ, short of the goal.

  Attempt 2: both 0.5 um: 5.6771 pJ mean and 5.8993 pJ for the largest word, read 9.3008 pJ (energy
  bench, 32 words and 4 reads, tt, extracted column, commit 03a943a), bit line 52.1 fF (bitline
  bench, tt, extracted, same commit). The figures up to here were made with the logic netlist of
  commit 0444745, which held only half of the logic's coupling (see Design failures). With the
  whole coupling the write takes 5.6942 pJ mean and 5.9089 pJ for the largest word, and a read
  9.2760 pJ (energy bench, same words, tt, extracted column, commit 2a2415b). The goal is met by
  6 fJ, and the 0.25 ns step of the bench reads about 0.4% high (see CPU time), so there is little
  to spare. The read ratio falls from 2 to about 1.2, and the reruns hold every row (table below).

  A 0.42 um pair was also drawn, clean in DRC and LVS, but its read SNM was 80.2 mV against the
  80 mV limit (snm bench, sf_hot, 30 samples, schematic), so it was not taken further.

  .. list-table::
     :header-rows: 1

     * - Row
       - 0.84 um, worst corner (sign-off run of a48125c)
       - 0.5 um
       - Bench, corner and commit of the 0.5 um figure
     * - read_snm
       - 239.05 mV
       - 119.56 mV
       - snm, sf_hot at 1.62 V, 30 samples, schematic, 03a943a
     * - bitline_split
       - 334.73 mV
       - 319.15 mV (fs_cold), 443.63 mV (ss)
       - access, extracted column, 2a2415b
     * - read_access
       - 3.0265 ns
       - 3.085 ns (ss), 2.3737 ns (fs_cold)
       - access, extracted column, 2a2415b
     * - write_flip
       - 0.46275 ns
       - 0.3852 ns (ss), 0.2792 ns (fs_cold)
       - write, 30 samples, extracted column, 03a943a
     * - write_regen
       - 100.03 %
       - 99.99 % (ss), 99.97 % (fs_cold)
       - write, 30 samples, extracted column, 03a943a
     * - hold_low_bitline
       - 0 cells
       - 0 cells, drift 1.26 mV
       - hold, ff, extracted column, 03a943a
     * - column_write_read, column_no_upset
       - 0 bits, 0 cells
       - 0 bits, 0 cells
       - column, tt, extracted column, 03a943a

  The lighter bit line and the weaker tails also speed the write: the flip at ss went from 0.463
  to 0.385 ns. The read pays for it. The read current at tt fell from 67.6 to 53.1 uA and C_bl
  from 58.9 to 52.1 fF (model bench, tt, commit 2a2415b, against the parameters of 4224a36), so
  the split falls a little more slowly. The read is 58 ps slower at ss and 54 ps slower at fs_cold
  than in the sign-off run of a48125c, part of it from the logic's wiring.

write_energy with the kit cells' parasitics
  The figures above were made with the kit's cells from their plain netlists. With every kit
  cell as its layout extraction a random write takes 6.6434 pJ at tt (energy bench, extracted
  column, commit f84b346)
  and the row is missed again. The energy_split bench runs the energy bench's 32 writes and 4 reads
  with a supply for each block; on the extracted column, against the same circuit with the plain
  kit cells (a one-off configuration without the kit cells' entries, same commit), it gives, in pJ
  a write:

  .. list-table::
     :header-rows: 1

     * - Supply of
       - Plain kit cells
       - Kit cells extracted
       - After attempt 1
     * - interface logic
       - 0.9405
       - 1.7146
       - 1.7187
     * - timing generator, with the pre_n, wen and sae lines that it drives
       - 1.2747
       - 1.4940
       - 1.2454
     * - row decoder and word lines
       - 0.4228
       - 0.4187
       - 0.4048
     * - sixteen columns
       - 3.0282
       - 3.0138
       - 3.0165
     * - total (write_pj)
       - 5.6662
       - 6.6411
       - 6.3854

  So 0.77 pJ of the added energy goes to the interface logic and 0.22 pJ to the timing generator.
  An ammeter on each instance of the two blocks (a one-off copy of the energy_split deck,
  extracted column, first 8 writes, same commit) put 1.47 pJ of the logic in its 22 dfxtp_1
  flip-flops, 0.15 pJ in the mux2i_1 hold multiplexers, 0.10 pJ in the nor2b_1 reset gates and
  0.06 pJ in the clock gate.
  In the timing generator the six delay cells took 0.43 pJ, the access latch 0.13 pJ, the
  replica 0.11 pJ, and the pre_n and wen drivers with their lines 0.28 and 0.40 pJ.

  Attempt 1: the delay chain from own stages of four small inverters (one stage fewer) and the
  replica's predecode gate and load at half scale (see Design failures and Sizing): 6.6411 to
  6.3854 pJ (energy_split bench, extracted column, tt, commit f9c126a). The change was needed anyway for
  access_in_cycle, and it takes back all that the kit cells added to the timing generator. The
  NAND4 on wl_en that came after it (see Design failures) leaves 6.3907 pJ (same bench, commit
  337a2ef).

  Attempt 2: one wen-gated foot shared by both pull-down branches of the write driver, which
  halves the gate width on the wen line. Both branches then hang their din-gated device and a
  shared node on the bit lines, which the precharge charges on every cycle: the timing generator
  took 0.075 pJ less and the columns 0.135 pJ more (one-off copy of the energy_split deck with the
  extracted column edited to the new driver, first 8 writes, commit f84b346). Not taken.

  Attempt 3: two changes of the column, tried on the same one-off deck by editing the extracted
  column. Holding the sense amplifier's input pair off the bit lines altogether, the most that an
  input isolation could give, took 0.287 pJ a write off the columns; precharge pull-ups of 0.5 um
  instead of 1.0 um took 0.080 pJ off the timing generator and the columns. With attempt 1 that
  leaves about 6.02 pJ, above the limit, for a redraw of the densest block and of the precharge.
  Not taken.

  What is left is fixed by the cell and the interface. The sixteen bit lines cost
  16 x 52.1 fF x 1.8^2 = 2.70 pJ a write. The 22 flip-flops are clocked on every edge, and a
  dfxtp_1 takes 0.042 pJ a cycle for its clock alone (a one-off run of one extracted cell at tt;
  the kit's tt Liberty gives 0.0405 pJ), 0.92 pJ for the registers before any data moves. Clock
  gating the registers would move their 22 clock pins (1.8 fF each in the kit's Liberty) and the
  19 fF of clock wire from the user's clock driver to the macro's supply, about 0.19 pJ a cycle,
  to save the 0.15 pJ of the hold multiplexers, and loading
  the registers on every edge regardless of ce would save the same 0.15 pJ but move the registers
  and the low predecode whenever the bus moves with ce low. The route to the limit is the bit line:
  the thin column of the next step of the drawn macro aims at 45 fF or less, 0.36 pJ a write
  less. The row stays in signoff/pending with its best figure, and these three attempts make it a
  candidate for out of reach until that column is drawn.

write energy goal (5.7 pJ at tt) with the kit cells' parasitics
  The goal is missed with the row, 6.3903 pJ in the energy bench of the clean-clone CI run of
  commit a042cb7 (the energy_split bench reads 6.3907 pJ on the same cycles, its supplies being
  split), and stays in signoff/pending.

standby_leakage (stretch, 2 uA at ff)
  Attempt 1: the first write driver, 6.17 uA (leakage bench, ff). Per column at ff, the 16 cells
  drew 2.4 nA, the write driver about 38 nA and the sense amplifier about 350 nA. Attempt 2: hvt
  data inverter in the write driver, 5.57 uA. Nearly all of the rest is the sense amplifier.
  Attempt 3: every PMOS of the sense amplifier that is off in standby made hvt, 0.080 uA at ff
  (sign-off run of ff1c618). The row is met.

Sense amplifier targets
  The plan aims at 5 mV of offset sigma and 0.65 ns from sae to dout at the worst corner. The
  limit is 10 mV, and the read access limit is 5 ns. Each version was run on the sense amplifier
  with 45 fF on each bit line while it was sized; delays are read 1 and read 0 with a 60 mV split.
  The table's figures come from those sizing runs, which were not kept.

  .. list-table::
     :header-rows: 1

     * - Version
       - Sizes (W/L in um)
       - Delay fs_cold (ns)
       - Delay ss (ns)
       - Offset sigma at tt
     * - first cut
       - tail 2/0.15, input 4/0.5, latch N 4/0.5, P 4/0.3, inverter drivers
       - 1.05 to 1.19
       - not run
       - 7.2 mV (30 samples), mean +24 mV at fs_cold
     * - 1
       - old latch sizes, pass-device drivers
       - 0.82 / 0.93
       - 1.00 / 1.14
       - not run
     * - 2
       - tail 4, input 7/0.3, latch N 4/0.25, P 2/0.15
       - 0.44 / 0.55
       - 0.58 / 0.73
       - about 8.5 mV (6 samples)
     * - 3
       - tail 2, latch N 6/0.3, P 4/0.25
       - 0.59 / 0.70
       - 0.74 / 0.88
       - not run
     * - 4
       - tail 3, input 8/0.25, latch N 6/0.3, P 3/0.3
       - 0.61 / 0.72
       - 0.78 / 0.92
       - not run
     * - kept
       - tail 3, input 8/0.25, latch N 5/0.25, P 3/0.2
       - 0.51 / 0.59
       - 0.65 / 0.75
       - 7.1 mV (30 samples)

  The offset of the kept version over 30 samples was 7.10 mV sigma at tt, 6.13 at ss, 8.04 at ff,
  7.63 at sf_hot and 6.16 at fs_cold, with a mean within 1 mV (offset bench, schematic, sign-off
  run of 471cf81). Its read 0 was 0.1 ns slower than its read 1, because qn rose through the NOR
  latch's two series hvt PMOS.

  Two changes followed (see Design failures): the NMOS latch pair became lvt and the PMOS pair
  4/0.15, so that a sub-millivolt input is decided inside the sae pulse at ss, and the NOR latch
  gave way to a latch driven directly from both sides, so that it flips in one gate. On the
  extracted column the 30 samples now take 0.69 to 0.74 ns (read 1) and 0.73 to 0.79 ns (read 0)
  at ss, and 0.53 to 0.56 and 0.57 to 0.60 ns at fs_cold, with a 60 mV split. The offset sigma is
  at most 6.06 mV (ff) and the mean -0.58 to -0.84 mV (offset bench, sign-off run of ae3cf66). The
  plan's 0.65 ns from sae to dout is still missed at ss on the extraction; read access keeps
  1.7 ns of margin. Those delays came from the read runs of the old offset bench. The bench on
  floating bit lines (see Offset bench) no longer has them, and the model bench's sense delays in
  the Model section take their place.

Offset bench
------------

The offset bench (benches/offset.sp) reads the extracted column with its bit lines floating, as
in the macro. Each read starts from .ic at the release of the precharge, whose pre_n comes from a
copy of the timing generator's 4/2 um output stage. The word line of cell 0 (holding 1) or cell 1
(holding 0) then opens for a controlled time from a kit and2_4 on the bench supply, loaded with
40 fF for the other fifteen columns' cells and wiring, and closes before sae. sae comes from a copy
of the timing generator's path from t_sense (the two delay stages that end sae, the NAND3 and the
three driver stages). It drives the drawn sae line of the column and 15 x 17.76 fF for the other
columns, each a sense amplifier's sae input (8.26 fF, the charge of a full swing on the schematic
block at tt) and its drawn sae wiring (9.5 fF, summed from the extraction). The figure is the split v(bl) - v(blb) at sae's 50% point. A read whose word line is above
10% of vdd at that point fails the run.

The search sets a control u between -1 and 1, which opens cell 0 (u > 0) or cell 1 (u < 0) for
300 ps times the size of u. The split grows exponentially with the pulse while the word line barely
reaches the access device's threshold, and linearly beyond that, so the search halves the bracket
of measured splits and picks u for the middle split on a log scale or a linear one, switching
whenever a read lands far from the split it aimed at. It ends when the two reads that bound the
decision are within 0.125 mV, the bracket of the old bench. The second history starts from the
first one's two bounding reads and only searches further if the decision has moved, so a run
without a gap takes two reads for it. Each read stops once the output latch has flipped or once
the driver of the value that it already holds has fired, since the latch cannot move after that.
A decision that is still open when sae falls leaves the latch at its old value, as in the macro. A
history that leaves the range (+-71 mV at ss, the narrowest, and +-180 mV at fs_cold, without
mismatch) or runs out of its 20 reads prints no offset.
The old bench's read delay and energy runs are dropped, since the model bench measures the sense
delay.

The old bench (2 kOhm drive from ideal sources, sae from a kit inv_2) gave 6.06 mV of sigma and a
mean of -0.84 mV at ff, and its largest gap was 0.625 mV at ss (sign-off run of a48125c). The new
bench gave the figures below, each from `signoff sim signoff/sram16x16.toml offset --corner CORNER
-j 2` with the bench of commit ed74f7b, extracted column, 30 mismatch samples:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma (mV)
     - Largest gap (mV)
     - Mean (mV)
     - Reads a run, mean and most
   * - tt
     - 7.39
     - 0
     - +1.43
     - 12.6, 15
   * - ss
     - 6.78
     - 0.088
     - +1.08
     - 13.2, 19
   * - ff
     - 7.73
     - 0.0001
     - +1.79
     - 13.5, 16
   * - sf_hot
     - 7.57
     - 0
     - +1.53
     - 13.2, 15
   * - fs_cold
     - 6.86
     - 0.114
     - +1.14
     - 14.8, 19

The new deck puts other devices ahead of the column, so signoff's seeds give the column other
mismatch draws than in the old deck, and the two tables compare different sets of 30 samples. The
spread between sets is large: a second set at ff (`--seed 2`) gave 5.62 mV of sigma and a mean of
+0.05 mV against 7.73 and +1.79 mV, and the mean of 30 samples has a standard error of about
1.3 mV (sigma over the square root of 30) against the 2 mV limit of offset_mean. Without
mismatch (`--samples 0`) the offset is -0.28 mV at tt, -0.27 mV at ss and -0.07 mV at ff on the new
bench, against +0.19, 0 and +0.19 mV on the old one, so floating bit lines move the systematic
part by about -0.3 to -0.5 mV. The largest gap at ss fell from 0.625 mV to 0.088 mV.

The step limit is 30 ps with trtol=1. On samples 3 and 9 at ss the offsets were 15.71 and 3.93 mV
against 15.80 and 3.96 mV with a 5 ps limit, and 16.03 and 3.46 mV at 30 ps with ngspice's default
trtol (one-off runs of this bench's deck, extracted column, not kept).

Write pulse bench
-----------------

The write_pulse bench (benches/write_pulse.sp) runs one write cycle. The timing generator and the
row decoder are schematics, clocked through the kit clock gate after a clear, and the cycle writes
1 into cell 0 of one extracted column and 0 into cell 0 of another, both on word line 0, so both
directions come from one run. The word-line width is taken at 50% of vdd on word line 0, and each
flip from the word line's rise to the raised node passing 90%. The run stops once the word line
has fallen, or 0.3 ns later if a cell has not yet flipped.

The other fourteen columns and the drawn wiring are lumped on the lines. The input loads are the
charge of a full swing on the schematic blocks at tt (a one-off deck, not kept), and the wiring is
summed from the extracted column:

.. list-table::
   :header-rows: 1

   * - Line
     - Block load a column
     - Drawn wiring a column
     - Lumped, for fourteen columns
   * - word line 0
     - 1.11 fF (two access gates)
     - 1.6 fF
     - 37.9 fF
   * - pre_n
     - 2.64 fF (precharge)
     - 0.76 fF
     - 47.6 fF
   * - wen
     - 3.27 fF (write driver)
     - 0.58 fF
     - 53.9 fF
   * - sae
     - 8.26 fF (sense amplifier)
     - 9.5 fF
     - 248.6 fF
   * - word lines 1 to 15
     - 16 x 1.11 fF
     - 16 x 1.6 fF
     - 43.4 fF each, for all sixteen columns

The two extracted columns carry their own share of every line.

The old deck wrote one extracted column among fifteen schematic load columns in two cycles over
22 ns. Both decks were run with `signoff sim ... write_pulse --corner CORNER -j 2`, 30 mismatch
samples, the old one as on commit 4224a36 and the new one as on commit ed74f7b:

.. list-table::
   :header-rows: 1

   * - Corner
     - Deck
     - Ratio, least
     - Width (ns)
     - Worse flip (ns)
   * - tt
     - old
     - 3.010
     - 0.805 to 0.852
     - 0.248 to 0.271
   * - tt
     - new
     - 2.877
     - 0.795 to 0.849
     - 0.264 to 0.291
   * - ss
     - old
     - 3.267
     - 1.363 to 1.456
     - 0.371 to 0.430
   * - ss
     - new
     - 3.080
     - 1.319 to 1.442
     - 0.396 to 0.457

The new word line 0 carries the drawn wiring of all sixteen columns (1.6 fF each, from the
extraction), where the old one had the fifteen schematic cells' gates and an 8 fF estimate, so it
rises more slowly and each flip, measured from its 50% point, is about 6% longer. The width is 1%
(tt) to 3% (ss) shorter, and the least ratio 4% (tt) to 6% (ss) lower on the new deck.

At the other corners the new deck gave a least ratio of 2.980 at ff, 2.915 at sf_hot and 3.068 at
fs_cold (30 samples each, same command), so write_pulse_ratio holds at every corner with the
least margin at tt.

Sign-off run
------------

The figures of the README and the datasheet come from the clean-clone CI run of commit a042cb7,
2026-12-26, on 8 cores (`.ci/run` in a fresh clone with shared/ beside it and an empty HOME). It
ran `signoff run signoff/column.toml -j 7`, SIGNOFF PASS, and `signoff run signoff/sram16x16.toml
-j 7`, SIGNOFF OPEN: every row was met but write_energy (6.3903 pJ at tt), which stands in
signoff/pending with its 5.7 pJ goal, and all four planted faults were caught, the decoder fault
by no_stray_row, the timing-generator fault by model_read, the logic fault by logic_reset and the
layout fault by LVS. The run before it on the plain kit cells, on commit f01bcac, ended SIGNOFF
PASS on both configurations; its figures stand in the sections above where they are named.

Schematic against extracted
---------------------------

The schematic figures are those of the last schematic sign-off run (commit 471cf81), before the
sense amplifier's latch pairs and output latch were changed, except where a row says otherwise.
The extracted figures are those of the first sign-off run on the extraction (commit ae3cf66),
before the sae driver was widened.
The bit-line capacitance comes from the bitline bench (`make bitline`).

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted column
     - Corner
   * - bit-line capacitance
     - 40.6 fF (30.6 fF of devices and a 10 fF wire estimate)
     - 58.9 fF
     - tt (bitline bench, `make bitline` on the circuits of ae3cf66)
   * - read access
     - 2.934 ns
     - 3.279 ns
     - ss
   * - bit-line split at sae
     - 541.5 mV
     - 368.9 mV
     - fs_cold
   * - offset sigma and mean, 30 samples
     - 6.62 mV, -0.72 mV (current sense amplifier, offset bench with --schematic on commit ae3cf66)
     - 6.06 mV, -0.84 mV
     - ff
   * - write flip, 30 samples
     - 0.320 ns
     - 0.463 ns
     - ss
   * - write energy
     - 4.777 pJ
     - 5.975 pJ
     - tt

The drawn bit line is 45% heavier than the schematic assumed, which slows the write flip and the
split and costs energy. The sae line is heavier too: each drawn sense amplifier adds 9.5 fF of
wiring to the tail and reset gates. With sixteen of them the timing generator's 6/3 um sae driver
no longer brought sae to the rail in a read at tt, and the word line closed before sae rose. The
driver was widened (see Design failures), and the extracted read access at ss went from 3.279 ns
(ae3cf66) to 3.027 ns (access bench, sign-off run of a48125c), the bit-line split at fs_cold from
368.9 to 334.7 mV. The offset is lower on the extraction because the drawn input pair is
eight 2 um fingers, whose mismatch the kit's expression spreads differently from one 8 um device.

Model
-----

The model (model/sram16x16.sv) keeps the interface logic as RTL and writes the rest as its
equations. An access starts gate_ns after the clock edge, at the gated clock. The word line rises
wl_en_ns + decoder_ns later and falls wl_off_read_ns (read) or wl_off_write_ns (write) after the
start. In a read, the bit line on the side of each cell that holds 0 falls at I_read / C_bl from
the word line's rise until sae, or until the word line closes if that comes first, so the split
at sae is (at most vdd)::

    split = I_read / C_bl * (min(sae_ns, wl_off_read_ns) - wl_en_ns - decoder_ns)

The split less the sense amplifier's offset decides each output, and the StrongARM regenerates
from it to the full swing, so dout moves this long after sae::

    t_sense = t0 + tau * ln(vdd / |split - offset|)

It takes sense_rise_t0_ns or sense_fall_t0_ns as t0 for the edge that dout takes. A write
flips the row once its word line has been open for flip_ns, and leaves it unknown after a shorter
pulse. Each access adds its read or write energy. Nothing is typed into the model: it stops with an
error if the parameter file is missing, or a name in it is missing, unknown, repeated or garbled.

As an example, the typical parameters of the tt run below give a split of 69.8 uA / 58.9 fF over
0.325 ns (Icarus rounds each delay to 1 ps), 385 mV, and a falling dout
0.461 + 0.0149 ln(1800 / 385) = 0.484 ns after sae. The
sense amplifier starts from several hundred millivolts and most of its delay is t0, so doubling
C_bl would add only tau ln 2 = 10 ps to the read. An error in C_bl or I_read shows in the split,
which the bench compares as well.

Parameters
~~~~~~~~~~

The model bench (benches/model.tcl) measures the parameters at its corner in five short runs.
None of them is the read that the model is compared with.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit and stimulus
     - Parameters
   * - bitline
     - The extracted column's bit line, and that of a bare lean column, driven through a full
       swing with everything else off
     - c_bl_ff from the charge over the swing; the lean columns' bit-line capacitor is the
       difference between the two
   * - logic
     - The routed interface logic, the timing generator and the decoder with sixteen lean columns
       (below); a reset, a read of row 5 and a write of 1 into row 10
     - gate_ns and clk_to_q_ns (worst register output); wl_en_ns, decoder_ns (worst of the two
       accesses), sae_ns, and the word line's fall in the read and in the write as it is measured,
       whichever tap closes it; logic_read_pj and logic_write_pj from the supplies of the logic and
       of the timing generator and decoder
   * - column
     - The extracted column replaying the logic run's pre_n, wen, sae, word-line and din waveforms:
       reads of row 5 (holding 1) and row 10 (holding 0), writes of 0 into row 5 and 1 into row 10
     - i_read_ua as C_bl times the split at sae over the time from the word line's 50% point to
       sae's, the smaller of the two reads; flip_ns (worst); column_read_pj and column_write_pj
   * - sense
     - The extracted column with its word lines low, pre_n and sae copied from the logic run's
       read, and a current pulse on one bit line that sets a split of nominally 150 or 600 mV and
       ends 0.15 ns before sae, each split read as 1 and as 0
     - sense_tau_ns from the slope of the delay against ln(vdd / split), the mean of the two
       directions, and sense_rise_t0_ns and sense_fall_t0_ns through the middle of each
       direction's two points
   * - offset
     - A six-step bisection on the extracted column without mismatch
     - offset_mv

A lean column holds a precharge, a write driver, a sense amplifier, the cells of the two rows
that its run uses, a capacitor on each bit line that brings it to the extracted column's C_bl
(46.2 fF with 12.7 fF of devices at tt), the control and word-line wiring summed from the
extraction, and a dout load of a kit flip-flop's D pin and 10 fF. Its blocks are schematics.

Independent read
~~~~~~~~~~~~~~~~

The bench then runs its own transistor read, which no parameter comes from: a reset, two writes
of random words into rows 3 and 12 (seed 1607 of Tcl's generator, with the cells of both rows
starting from random words too), and reads of both rows. The extracted column is column 0 and
fifteen lean columns take the other places, each with its dout observed, behind the routed
interface logic, the timing generator and the decoder. dout starts at the inverse of the first
word, so every bit moves in the first read. The model runs the same sequence in Icarus
(model/read_bench.sv). The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - read_ns, transistor_read_ns
     - clock edge to the last dout that moves, the slower of the two reads, model and transistors
   * - access_error_pct
     - the larger of the two reads' errors of the model against the transistors (row
       model_agreement)
   * - split_error_pct
     - the model's split at sae against the smallest of the sixteen columns' splits at sae, the
       larger of the two reads' errors
   * - energy_error_pct
     - the model's write energy against the mean of the two transistor writes on the macro's
       supply

The lean columns' sense amplifiers are schematics without the drawn wiring, and their douts move
about 0.1 ns before the extracted column's (tt run below), so the slowest bit of each read is
column 0. The model's write energy is 6 to 7% above the transistors', because its logic and column
parts come from writes that toggle every data register and flip every cell, where a random word
toggles and flips about half of them.

The table gives one model bench run a corner (`signoff sim signoff/sram16x16.toml model --corner
CORNER`), on the circuits of commit 4224a36 with the bench described here. The model's figures
come from the model with the parameters of its own run; the transistor figures come from the
independent read, with the extracted column in column 0 and the other blocks as schematics. The
splits are the model's and the smallest of the sixteen columns' in the first and the second read.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model read (ns)
     - Transistor read (ns)
     - Access error (%)
     - Model split (mV)
     - Transistor split, reads 1 / 2 (mV)
     - Split error (%)
     - Model write (pJ)
     - Transistor write (pJ)
     - Energy error (%)
     - C_bl (fF) / I_read (uA) / tau (ps)
   * - tt
     - 1.899
     - 1.902
     - 1.20
     - 385
     - 402 / 394
     - 4.22
     - 6.408
     - 6.006
     - 6.69
     - 58.9 / 69.8 / 14.9
   * - ss
     - 3.024
     - 3.029
     - 1.09
     - 494
     - 509 / 501
     - 2.79
     - 5.029
     - 4.703
     - 6.95
     - 58.5 / 51.7 / 19.6
   * - ff
     - 1.485
     - 1.487
     - 1.35
     - 394
     - 416 / 405
     - 5.36
     - 8.288
     - 7.771
     - 6.66
     - 59.1 / 89.9 / 13.5
   * - sf_hot
     - 2.304
     - 2.308
     - 0.82
     - 366
     - 383 / 374
     - 4.41
     - 5.170
     - 4.845
     - 6.70
     - 58.2 / 52.9 / 18.0
   * - fs_cold
     - 2.296
     - 2.301
     - 1.54
     - 341
     - 353 / 348
     - 3.23
     - 5.122
     - 4.801
     - 6.68
     - 59.0 / 53.1 / 22.0

Every model read is within 1.6% of the transistors', against the specification's 15%. The error
comes from the first read. Its slowest transistor bit is column 0 rising, because the lean
columns' falling douts are faster, while the model times every column like column 0 and gives
that read column 0's slower falling edge.
The model's split is 2.8% to 5.4% below the transistors'. Both of its choices lean to the slow
side: the word line opens at the later of the logic run's two decoder delays, and I_read is the
smaller of the column run's two reads. The same bench on a copy with the planted
timing-generator fault (below) read 5.603 ns in the model and 5.606 ns on the transistors at ss.

On the merged circuits (0.5 um pull-downs and tails, read word line closed by sae) the clean-clone
CI run of commit f01bcac gave these figures, model against the independent read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model read (ns)
     - Transistor read (ns)
     - Read error (%)
     - Split error (%)
     - Write energy error (%)
     - C_bl (fF)
     - I_read (uA)
   * - tt
     - 1.919
     - 1.914
     - 1.65
     - 5.32
     - 7.02
     - 52.1
     - 57.3
   * - ss
     - 3.084
     - 3.071
     - 1.67
     - 3.82
     - 7.50
     - 52.1
     - 41.4
   * - ff
     - 1.497
     - 1.495
     - 1.65
     - 6.42
     - 6.79
     - 52.2
     - 72.1
   * - sf_hot
     - 2.322
     - 2.316
     - 1.31
     - 5.72
     - 7.11
     - 51.6
     - 44.4
   * - fs_cold
     - 2.346
     - 2.335
     - 2.18
     - 4.07
     - 7.03
     - 52.6
     - 41.8

With every kit cell as its layout extraction, in the parameter runs and in the independent read
alike, and with the new delay stages, the clean-clone CI run of commit a042cb7 gave these figures,
the model against the independent read on the extracted column:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model read (ns)
     - Transistor read (ns)
     - Read error (%)
     - Split error (%)
     - Write energy error (%)
     - C_bl (fF)
     - I_read (uA)
   * - tt
     - 2.163
     - 2.159
     - 1.38
     - 5.22
     - 5.72
     - 52.1
     - 56.4
   * - ss
     - 3.526
     - 3.510
     - 1.49
     - 4.32
     - 5.72
     - 52.1
     - 40.5
   * - ff
     - 1.632
     - 1.630
     - 1.44
     - 6.32
     - 5.64
     - 52.2
     - 70.6
   * - sf_hot
     - 2.648
     - 2.643
     - 1.01
     - 6.08
     - 5.80
     - 51.6
     - 44.2
   * - fs_cold
     - 2.677
     - 2.669
     - 1.81
     - 4.28
     - 5.77
     - 52.6
     - 41.1

Before the parameter runs took the extracted cells too, the model read 1.919 ns at tt against
2.401 ns on the transistors (20.08 %, commit f84b346); see Design failures.

The rows model_split_agreement and model_energy_agreement hold the split and the write energy
within 15% as well, because the sense delay grows only with the log of the split: a factor of 2 in
C_bl moves the typical read by about 10 ps, which model_agreement alone would not see.

Interface logic
---------------

rtl/sram16x16_ctrl.sv goes through the kit's stock OpenROAD flow on sky130hd (flow/run.tcl) with
the slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty, a 5% derate and a 10 ns clock. The
constraints bound addr_q, din_q and we_q against clk_g: each must arrive no later than its settled
time in the netlist straight from Yosys plus its margin in the access bench, less the 0.2 ns that
the margin rows keep (addr_q 0.42 ns and din_q 0.30 ns behind clk_g at the fast corner). Inputs
may settle up to 7 ns after an edge and change at the edge itself, which gives the datasheet's
3 ns setup and 0 ns hold. The flow puts no buffer on the ports and builds no clock tree (see Design
failures), so the routed netlist holds the 67 cells of the synthesis, and it has no routing or
antenna violation. Every macro bench uses that netlist (spice/sram16x16_ctrl.sp), and CI compares
it with the one that the flow bench rebuilds. The netlist carries the wiring of the routed block:
the flow's final report extracts it with OpenRCX (the platform's rules have one corner, the
typical one) into 6_final.spef, and scripts/ctrl_netlist.tcl adds each net's capacitance to
ground as one capacitor and each coupled pair of nets as another. The largest nets are those that
cross the block to the input pins: ce 22.6 fF, rst_n 23.7 fF and clk 19.3 fF to ground. The
register outputs carry 0.6 to 3.5 fF. Two flow runs give the same netlist to the byte. The wiring
slows the clock: clk to clk_g takes 0.125 ns at tt instead of 0.096 ns, and clk to the register
outputs 0.337 ns instead of 0.287 ns (model bench, tt, commit 2a2415b, against the parameters of
commit 4224a36).

The flow bench of the same run gave no violation, a worst setup slack of 0.153 ns and a worst hold
slack of 0.104 ns over the two corners with the derate. The setup figure is that of the din_q bounds
against clk_g, so the access bench's data margin at ff (0.374 ns against its 0.2 ns limit) is the
same margin seen from the transistors. The whole flow runs in about a minute on one thread and
gives the same netlist on every run.

The logic testbench (tb/sram16x16_tb.sv) runs the model with the RTL and the typical parameters:
March C- on a solid and an alternating background, read after write, 400 random accesses against a
scoreboard, 32 cycles with ce low while the inputs toggle, and reset asserted 2 ns into a write and
into a read. It checks dout at the read time plus 0.5 ns and again at the end of the cycle, counts
every unknown or wrong bit and every change of dout outside a read, and compares the model's
access count with the expected one. The reset test (tb/reset_tb.sv) starts four copies of the RTL
with every register unknown and the data inputs unknown, holds rst_n low with ce low, ce high and
ce unknown, and asserts it in the middle of an access, then counts unknown output bits.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - row7_takes_row5_predecode
     - row 7's NOR takes row 5's predecode line
     - no_stray_row (timing bench)
   * - replica_pullup_ten_times_long
     - the replica predecode gate's pull-up in the timing generator drawn with l = 1.5 um
     - model_read: the model reads in 5.603 ns at ss (model bench on a copy with the patch
       applied; 4.498 ns at fs_cold and 2.562 ns at ff, so ss alone catches it)
   * - reset_below_ce
     - the registers' reset tested after ce, so it loses its priority
     - logic_reset: unknown inputs loaded during reset stay on the outputs
   * - wordline_via_one_side
     - a word line's via2 drawn on one side of the cell only
     - LVS of the column

CPU time
--------

The function runs of the schematic were timed alone on one core. The extracted runs are those of
the sign-off run of ae3cf66, six at a time on 8 cores, read off their files' times.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
   * - function, four cycles (two reset, two writes), tt, schematic, default solver
     - 2 min 24 s
   * - the same with KLU
     - 1 min 42 s
   * - function, whole run (66 cycles), tt, schematic, default solver
     - 23 min 13 s
   * - function, whole run, tt, schematic, KLU
     - 13 min
   * - function, whole run, ss, schematic, KLU
     - 16 min 50 s
   * - function, whole run, extracted column, KLU, five corners
     - 13 min 50 s (sf_hot) to 18 min 27 s (ss), 80 min in all
   * - access, extracted column, five corners
     - 19 min in all, 5 min 12 s at ss
   * - energy, extracted column, tt
     - 4 min 32 s
   * - offset, 30 samples a corner, extracted column, five corners
     - 42 min in all
   * - write_pulse, 30 samples a corner, five corners
     - 54 min in all
   * - timing, one corner
     - 1.5 to 2 min

Each whole-macro run holds about 3 GB. The kit's transistors are subcircuits that hold their 45
binned models, so ngspice keeps a copy of those models for every device, about 0.65 MB a device in
the whole macro; `set ngbehavior=hs` left a whole-macro run at 3.0 GB. signoff starts the runs in
the order of the rows, the five function runs and then the access runs first, and eight at a time
had three runs killed by the kernel. make test therefore runs seven at a time.

The function bench lets ngspice's step grow to 0.5 ns between edges, since it judges only the
logic levels at the ends of the cycles. At ss every sampled cell, output and sae value stayed within
30 mV of the run with a 0.1 ns limit, no level changed, and the run took 884 s against 1107 s (one
run on a quiet machine, extracted column, against the sign-off run of ae3cf66). The write_pulse and
offset benches keep their fine steps: at 40 ps the word-line width moved by 0.7% to 2% (write_pulse, tt and ss, no
mismatch), and at 20 ps four of ten offset samples moved by one step of the search, 0.25 mV (offset
bench, ss); both extracted column, one-off runs not kept. The rebuilt write_pulse bench keeps the
20 ps limit, and the rebuilt offset bench uses 30 ps with trtol=1 (see Offset bench).

The energy bench writes 32 words and reads 4 (38 cycles), and lets the step grow to 0.25 ns
between edges. On the first 8 words and 4 reads, the mean write energy was 5.8314 pJ against
5.8078 pJ with a 50 ps limit (0.4% higher), the largest word 6.014 against 5.996 pJ and the read
energy 9.399 against 9.415 pJ, and the run took 315 s of CPU against 488 s (one-off decks made
from the energy bench, tt, extracted column, working tree of commit 0444745 with 0.6 um pull-downs
and tails). A 1 ns limit gave 5.8269 pJ in 320 s, no faster, because the short steps on the edges
dominate. A reltol of 3e-3 took 270 s but read 19 bits wrong, so the tolerances stay. The whole
bench took 651.7 s of CPU at tt on commit 2a2415b, with other runs sharing the machine. That is
over three times the old 8-word bench: every cycle of the whole macro costs 17 to 22 s whatever
the step, so the 32 writes alone take about 10 minutes.

The runs of the sign-off run of a48125c, seven at a time, read off their files' times:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time
   * - function, extracted column
     - 5
     - 11 min 37 s (sf_hot) to 16 min 31 s (fs_cold), 69 min in all
   * - access
     - 5
     - 20 min in all
   * - energy
     - 1
     - 3 min 25 s
   * - offset
     - 150
     - 43 min in all
   * - write_pulse
     - 150
     - 55 min in all
   * - model
     - 5
     - 2 min 10 s to 2 min 30 s each
   * - timing
     - 5
     - 1 min 5 s to 1 min 29 s each
   * - flow (OpenROAD flow and OpenSTA)
     - 1
     - 51 s
   * - snm, write, hold, leakage, logic
     - 362
     - 5 min in all

The model bench was rebuilt after that run (see Model). Its runs at ss were timed beside the bench
of commit 4224a36, the two started together on a machine busy with other ngspice jobs: 3 min 19 s
against 4 min 8 s. The new bench spends 70 s on the logic run, 108 s on the independent read
(55 ns, both from their .ic values) and 21 s on the bitline, column, sense and offset runs; the
old one spent 59 s and 63 s on its interface-logic and timing runs and 113 s on its read, whose
operating point alone took about half. In the conditions of the sign-off run above the new bench
should take about 80% of the old one's 2 min 10 s to 2 min 30 s; it has not yet run in a sign-off
run. The planted timing-generator fault reruns it at all five corners.
The offset and write_pulse benches were rebuilt after that run. Their CPU time below is the user
time of `signoff sim ... --corner CORNER -j 2` over 30 samples, on a machine shared with other
designers' runs (load average 5 to 7 on 8 threads), for the runs named under Offset bench and Write
pulse bench. The old decks were timed the same way for comparison.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time a run
     - CPU time
   * - offset, new, tt, ss, ff, sf_hot, fs_cold
     - 150
     - 7.8, 10.2, 9.2, 8.8 and 16.1 s
     - 26 min in all
   * - offset, old, tt (load average 2)
     - 4
     - 25.8 s
     - 103 s
   * - offset, new, tt (load average 2)
     - 4
     - 7.7 s
     - 31 s
   * - write_pulse, new, tt, ss, ff, sf_hot, fs_cold
     - 150
     - 4.1, 5.1, 4.2, 4.6 and 8.4 s
     - 13.2 min in all
   * - write_pulse, old, tt and ss
     - 60
     - 33.3 and 35.4 s
     - 34.4 min

The new offset bench takes 30% of the old one's time at tt, and the new write_pulse bench 12% to
14% at tt and ss. Scaled from the sign-off run's 43 and 55 min, that is about 13 to 18 min for the
offset bench and about 8 to 9 min for write_pulse over their 150 runs each. fs_cold costs both
benches most: the offset bench's reads take longer to decide there and it needs 14.8 reads a run.


The clean-clone CI run of commit f01bcac (`.ci/run`, 8 cores at 2 GHz, seven runs at once) timed
every run of the new benches together. The table reads each run's time off its files, which is
its CPU time, since every ngspice run has one thread. The model bench's times are those of its
folder at each corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each run
     - In all
     - Same bench, sign-off run of a48125c
   * - function, extracted column
     - 5
     - 17.4 to 33.4 min
     - 117.8 min
     - 69 min
   * - access
     - 5
     - 5.1 to 17.3 min
     - 52.3 min
     - 20 min
   * - energy (32 writes and 4 reads)
     - 1
     - 12.7 min
     - 12.7 min
     - 3.4 min (8 writes)
   * - offset (floating bit lines)
     - 150
     - 6 to 32 s
     - 31.9 min
     - 43 min
   * - write_pulse (lean deck)
     - 150
     - 4 to 13 s
     - 16.2 min
     - 55 min
   * - model
     - 5
     - 3.7 to 3.9 min
     - 18.9 min
     - 11.7 min
   * - timing and timing_cold
     - 6
     - 2.3 to 4.0 min
     - 19.1 min
     - 6.1 min
   * - snm, write, hold, leakage, logic, flow
     - 364
     - under 1.1 min
     - about 11 min
     - 5.9 min

The planted faults took 9.5 minutes of wall time after the rows, most of it the model bench and
the timing bench rerun at five corners each. The whole CI spent 312.6 CPU-minutes and 53 minutes
of wall time. That is over the 160 CPU-minutes and 30 minutes that the project aims at. The
function runs are the specification's and alone took 117.8 minutes. The same runs took 69 minutes
in the sign-off run of a48125c, so this machine ran them 1.7 times slower, and the timing runs
about 2.5 times slower. At the speed of that run the whole CI would take about 185 CPU-minutes,
still over the aim. The new offset and write_pulse decks took 48 CPU-minutes here, where the old
decks, at the times a run measured beside them on this machine (25.8 s and about 34 s), would have
taken about 150. The 32-word energy bench and the timing_cold bench added about 13 CPU-minutes.
The budget stays open in signoff/pending. The largest items left are the access bench (whole
macro at a 50 ps step, 10 minutes a run) and the two faults that rerun the model and timing
benches at five corners.

The clean-clone CI run of commit a042cb7, with every kit cell extracted and the new delay stages,
took 165.7 CPU-minutes and 31 min 7 s of wall time, seven runs at once on 8 cores. Its runs, read
off their files' times:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each run
     - In all
   * - function, extracted column
     - 5
     - 12.2 to 14.0 min
     - 66.7 min
   * - access
     - 5
     - 2.9 to 4.7 min
     - 19.1 min
   * - energy (32 writes and 4 reads)
     - 1
     - 7.9 min
     - 7.9 min
   * - model
     - 5
     - 2.7 to 2.9 min
     - 14.0 min
   * - offset
     - 150
     - 3 to 11 s
     - 13.1 min
   * - write_pulse
     - 150
     - 2 to 5 s
     - 8.0 min
   * - timing and timing_cold
     - 6
     - 1.4 to 1.7 min
     - 9.3 min
   * - snm, write, hold, leakage, logic, flow
     - 364
     - under 1 min
     - about 5.4 min

The planted faults took 7.7 minutes of wall time after the rows. The function runs took 66.7
minutes here against 117.8 minutes in the run of f01bcac. The two circuits differ only in the kit
cells and the timing generator, so the difference lies mostly in the machine's load at the time,
which neither run recorded. The run is still over the aim of 160 CPU-minutes and 30 minutes, and the budget stays in
signoff/pending.

Crossing corners
----------------

Each block's shortest bench was run once, outside CI, at the corners that the supply, temperature
and passive ranges allow beyond the five locked ones, with `make crossings` on commit 5588727 (the
schematic, before the column was drawn). snm, write, write_pulse and offset ran their 30 mismatch
samples, the others none. The whole-macro benches (function, access, energy) are too long for the
sweep and were not run. The schematic has no kit resistors and its wire capacitors are estimates
that do not follow the cap corners, so the two passive crossings (ss with res and cap low, ff with
res and cap high) differ from ss and ff only where the bench's own kit cells see the corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - snm mean - 3 sigma at 1.62 V (mV)
     - write flip, worst (ns)
     - write_pulse ratio, least
     - hold drift, worst (mV)
     - leakage (uA)
     - offset sigma, gap, mean (mV)
     - timing, thinnest margin
   * - ss, 105 C, 1.62 V
     - 307.2
     - 0.322
     - 3.94
     - 0.10
     - 0.011
     - 6.25, 0, -0.68
     - sae_to_wl 0.121 ns
   * - ff, -40 C, 1.98 V
     - 321.1
     - 0.140
     - 4.54
     - 0.09
     - 0.005
     - 5.92, 0, -0.60
     - sae_to_wl 0.037 ns
   * - ff, 105 C, 1.62 V
     - 292.4
     - 0.210
     - 4.47
     - 0.55
     - 0.060
     - 6.28, 0, -0.70
     - sae_to_wl 0.100 ns
   * - sf, -40 C, 1.62 V
     - 254.5
     - 0.290
     - 4.78
     - 0.07
     - 0.003
     - 5.36, 0, -0.54
     - sae_to_wl 0.068 ns
   * - fs, 105 C, 1.62 V
     - 347.5
     - 0.267
     - 3.83
     - 0.25
     - 0.042
     - 6.10, 0, -0.64
     - bl_to_wl 0.209 ns
   * - ss, -40 C, 1.62 V, res and cap low
     - 322.0
     - 0.320
     - 4.63
     - 0.05
     - 0.003
     - 5.36, 0, -0.52
     - sae_to_wl 0.116 ns
   * - ff, 105 C, 1.98 V, res and cap high
     - 292.4
     - 0.157
     - 4.32
     - 0.76
     - 0.080
     - 6.74, 0, -0.74
     - bl_to_wl 0.145 ns

Every row of those benches held at every crossing: no upsets in the write and hold benches, no
missed, extra or stray access and no wrong read in the timing bench, and every write regenerated to
99.98% or more. The thinnest timing margin is the word line falling 37 ps after sae at ff, -40 C.

The offset, write and hold benches ran once more on the extracted column, with `make crossings
CROSSING_BENCHES="offset write hold"` on commit 77b7fa1. The extraction's capacitors are fixed
values, so the passive crossings again differ from ss and ff only through the kit's cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - offset sigma, largest gap, mean (mV)
     - write flip, worst (ns)
     - write regeneration, least (%)
     - hold upsets, largest drift (mV)
   * - ss, 105 C, 1.62 V
     - 5.76, 0.125, -0.67
     - 0.454
     - 100.06
     - 0, -2.06
   * - ff, -40 C, 1.98 V
     - 5.57, 0, -0.68
     - 0.195
     - 100.03
     - 0, 0.65
   * - ff, 105 C, 1.62 V
     - 5.74, 0, -0.76
     - 0.288
     - 100.02
     - 0, 0.92
   * - sf, -40 C, 1.62 V
     - 5.24, 0.125, -0.60
     - 0.436
     - 100.07
     - 0, 0.71
   * - fs, 105 C, 1.62 V
     - 5.72, 0, -0.73
     - 0.362
     - 100.01
     - 0, -1.51
   * - ss, -40 C, 1.62 V, res and cap low
     - 5.48, 0.625, -0.62
     - 0.463
     - 100.06
     - 0, 0.63
   * - ff, 105 C, 1.98 V, res and cap high
     - 6.06, 0, -0.84
     - 0.215
     - 100.01
     - 0, 1.03

Every row of the three benches held at every crossing on the extraction, and no cell of the
written column or of the held column changed state.

The timing bench ran again at the seven crossings once the read word line was closed by sae, with
`make crossings CROSSING_BENCHES=timing` on commit d19e1b5 (schematic). Every timing row held at
every crossing. The table gives the three orders with the least margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - bitline_before_wordline (ns)
     - release_before_precharge (ns)
     - wordline_after_sense (ns)
   * - ss, 105 C, 1.62 V
     - 0.277
     - 0.276
     - 0.650
   * - ff, -40 C, 1.98 V
     - 0.154
     - 0.101
     - 0.306
   * - ff, 105 C, 1.62 V
     - 0.200
     - 0.177
     - 0.464
   * - sf, -40 C, 1.62 V
     - 0.353
     - 0.245
     - 0.613
   * - fs, 105 C, 1.62 V
     - 0.209
     - 0.219
     - 0.549
   * - ss, -40 C, 1.62 V, res and cap low
     - 0.382
     - 0.298
     - 0.694
   * - ff, 105 C, 1.98 V, res and cap high
     - 0.145
     - 0.140
     - 0.342

The sf, 1.62 V, -40 C case is kept as the project row wordline_after_sense_sf_cold. It runs the
timing deck once more, as the bench timing_cold, at sf_hot's process and supply and at -40 C in
every sign-off run. A temperature on a row of the timing bench itself would have run that bench at
-40 C beside every corner it runs at.

With the kit cells extracted and the delay chain built from own stages, the timing bench ran again
at the seven crossings (timing bench, schematic blocks with the kit cells extracted, signoff sim on
benches/crossings.toml, one run a corner, the circuits of commit 337a2ef). Every timing row held at every crossing, the first run of the new stages aside,
which missed no_extra_access at ss_hot and sf_cold (see Design failures).

.. list-table::
   :header-rows: 1

   * - Corner
     - bitline_before_wordline (ns)
     - release_before_precharge (ns)
     - wordline_after_sense (ns)
     - access_in_cycle (ns)
   * - ss, 105 C, 1.62 V
     - 0.404
     - 0.423
     - 0.680
     - 5.734
   * - ff, -40 C, 1.98 V
     - 0.225
     - 0.162
     - 0.318
     - 2.721
   * - ff, 105 C, 1.62 V
     - 0.238
     - 0.242
     - 0.483
     - 3.738
   * - sf, -40 C, 1.62 V
     - 0.450
     - 0.390
     - 0.635
     - 5.445
   * - fs, 105 C, 1.62 V
     - 0.295
     - 0.320
     - 0.575
     - 4.586
   * - ss, -40 C, 1.62 V, res and cap low
     - 0.506
     - 0.435
     - 0.702
     - 6.079
   * - ff, 105 C, 1.98 V, res and cap high
     - 0.177
     - 0.181
     - 0.364
     - 2.851

sram16x16 datasheet
===================

sram16x16 is a 16-word by 16-bit synchronous single-port SRAM on SKY130 (1.8 V devices), for
register files and small buffers. One word is one row, so every access reads or writes all sixteen
bits and no cell is ever half selected in its row. Its cell is an 8T latch with a tail NMOS under
each pull-down, gated by the opposite bit line.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Capacitance (fF)
   * - clk
     - input
     - clock; inputs are taken on its rising edge
     - 74.9
   * - rst_n
     - input
     - synchronous reset, active low; clears the registers and blocks accesses while low
     - 66.5
   * - ce
     - input
     - chip enable; an access starts on a rising clk edge with ce high
     - 128.5
   * - we
     - input
     - write enable (1 writes din, 0 reads)
     - 4.7
   * - addr0 to addr3
     - input
     - word address
     - 2.5 to 3.5
   * - din0 to din15
     - input
     - write data
     - 2.0 to 2.6
   * - dout0 to dout15
     - output
     - read data, held until the next read
     - output
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - supply

The input capacitance of each pin is the charge that its driver delivers in a full swing, divided
by the swing, taken as the mean of the rising and the falling edge (pins bench, `make pins`, at tt
on commit f9c126a, routed interface logic with its extracted wiring and every kit cell as the
extraction of its own layout). The macro has no input buffers, so each pin goes straight to the gates of the
interface logic and the user's driver charges them. ce is the heaviest because it selects the
enable multiplexer of every register. clk carries the 23 clock pins of the registers and the
clock gate and 19 fF of wire to ground, and is charged on every edge whether an access runs or not.

Operation
---------

On a rising clk edge with ce high, addr, din and we are registered and one self-timed access runs.
A read puts the word on dout within the read access time. A write stores din. With ce low the array
does not move and dout keeps its word. rst_n is synchronous and takes priority over ce. Once it has
been low for one clk edge it also holds the timing generator cleared, so a macro powered up in any
state is idle after reset.

The access is timed inside the macro from the registered clock edge. The precharge turns off, the
word line opens, and in a read sense enable fires a fixed delay later, so the read access time does
not depend on the clock's duty cycle. The read word line closes once sae has risen. In a write
the word line stays open longer and the write drivers hold one bit line of each column low. The
access is over, and the bit lines are precharged again, well inside the 10 ns cycle.

While a write holds a bit line low, the fifteen other cells of the column have no pull-down tail
on that side, and the low node of each floats. The driven bit line stays under vdd/2 for at most
3.15 ns at ss, 2.30 ns at fs_cold and 1.92 ns at tt (access bench, far column, extracted column,
clean-clone CI run of commit a042cb7).
The floating node drifts by about a millivolt in that time, and the stretch row hold_low_bitline
holds the fifteen cells through a bit line held low for 10 ns at ff.

Timing
------

A write of word A1 followed by a read of word A2::

             |<------------ t_cyc ------------>|
    clk   ___/~~~~~~~~~~~~~\__________________/~~~~~~~~~~~~~\_________________/~~~~
                   t_su  t_h                         t_su  t_h
    ce    XXXXXXXX/~~~~~~~~~~\XXXXXXXXXXXXXXXXXXXX/~~~~~~~~~~\XXXXXXXXXXXXXXXXXXXXXX
    we    XXXXXXXX/~~~~~~~~~~\XXXXXXXXXXXXXXXXXXXX\__________/XXXXXXXXXXXXXXXXXXXXXX
    addr  XXXXXXXX<    A1    >XXXXXXXXXXXXXXXXXXXX<    A2    >XXXXXXXXXXXXXXXXXXXXXX
    din   XXXXXXXX<    D1    >XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX
    dout  ======== last word read ========================================X< A2's word
                                                      |<---- t_acc ---->|

.. list-table::
   :header-rows: 1

   * - Parameter
     - Symbol
     - Min
     - Max
     - Unit
   * - Clock period
     - t_cyc
     - 10
     -
     - ns
   * - Clock high or low time
     - t_ch, t_cl
     - 1
     -
     - ns
   * - Input setup time (rst_n, ce, we, addr, din)
     - t_su
     - 3
     -
     - ns
   * - Input hold time
     - t_h
     - 0
     -
     - ns
   * - Read access, clk to valid dout
     - t_acc
     -
     - 5
     - ns

t_su and t_h are the bounds that the interface logic is timed to in the OpenROAD flow (inputs
arriving up to 7 ns after the edge that precedes them, and changing right at the edge that takes
them, at the slow and fast corners with a 5% derate). t_acc is the specification's limit. The
figures reached at each corner are in the table below, measured with each dout loaded by the D
input of a kit flip-flop (sky130_fd_sc_hd__dfxtp_1) and 10 fF of wire. A heavier load adds its
own delay to t_acc.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C

Every row is checked at five corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 105 C),
sf_hot (fast NMOS and slow PMOS, 1.62 V, 105 C) and fs_cold (slow NMOS and fast PMOS, 1.62 V,
-40 C). The slow and fast corners take the kit's high and low wire resistance and capacitance.
Rows with mismatch run 30 samples with fixed seeds at each corner.

Characteristics
---------------

Each row holds at every corner it names. The table gives the worst figure, the corner where it
was found, and where it comes from. "extracted column" means the whole circuit in ngspice with the
drawn column as its flat capacitance extraction, the row decoder and timing generator as
schematics, and the routed interface logic with the wiring that the flow extracts. Every kit cell,
in those blocks and in the benches' drivers and loads, is the capacitance extraction of its own
layout, with its junction areas and wiring. "schematic" means the blocks alone as schematics,
"model" the real-number model with the parameters that the model bench measured at that corner, and
the logic rows come from Icarus (RTL and model) and from OpenROAD and OpenSTA on the routed logic.
Every figure comes from the clean-clone CI run of commit a042cb7 (`.ci/run`, 2026-12-26).

.. include:: rows.rst

standby_leakage is the sixteen columns alone (cells, precharge, write drivers and sense amplifiers); the row decoder, timing generator and interface logic are not in it.

Write energy misses the specification's limit: 6.3903 pJ for the mean of 32 seeded random words
and 6.6417 pJ for the costliest word (energy bench, extracted column, same run), against 6 pJ and
the project's goal of 5.7 pJ. The sixteen columns take 3.0 pJ of it, 2.7 pJ of that to charge the
bit lines, and the interface logic 1.7 pJ, most of that in its 22 flip-flops, which are clocked on
every edge (energy_split bench, `make energy-split`, extracted column, commit 337a2ef). The row
stands in signoff/pending; the design notes give the energy of each block and the attempts to
lower it. A read of a random word takes 10.47 pJ at tt (same bench, four reads), most of it in the
sixteen sense amplifiers, the sae line and a bit-line swing that keeps growing until the word line
closes after sae.

Write margins
-------------

write_flip and write_pulse_ratio are judged on the worst of 30 mismatch samples, which is about
2 sigma. The 256 cells of the macro need about 4.5 sigma, so the table gives the mean, the sigma
and the figure 4.5 sigma toward the limit, from the 30 samples a corner of the clean-clone CI run of
commit a042cb7 (write and write_pulse benches, extracted column). Every figure stays inside its
limit: a flip of at most 0.41 ns against 1 ns, and a word-line width at least 2.92 times the flip
against 2.

.. include:: write_stats.rst

Read access against the model
-----------------------------

model/sram16x16.sv is a timed real-number SystemVerilog model of the macro for system simulation.
It holds the interface logic as RTL, and times the word line, the bit lines, sense enable and dout
from parameters measured at one corner (model/params/ holds the typical ones; the model bench
writes a file for each corner). Simulate it with ``+params=FILE``. The model bench checks it at
every corner against a transistor read of its own, of rows and random words that none of the
parameter runs uses, on read access, bit-line split and write energy. In the CI run of commit
a042cb7 the model's read time agreed with that read within 1.9%, its split within 6.4% and its
write energy within 5.8% at every corner, and the model read in 3.526 ns at ss against the 5 ns
limit. Both sides take every kit cell as the extraction of its layout.

.. image:: plots/model_access.png

Read access at each corner from the model and from the model bench's transistor read (model bench,
extracted column). The plot was made on commit a48125c, before the model computed its read from
the split, when it was compared with the read that its sense delays came from, and with the kit
cells from their plain netlists, about a fifth faster than their layout extractions.

Curves
------

`make plots` remakes every plot on the current circuits; these were made on commit a48125c, before
the cell's pull-downs and tails were narrowed to 0.5 um, before the read word line was closed by
sae and with the kit cells from their plain netlists, so the read plot shows the word line falling
just after sae rather than about 0.47 ns after it at tt. The read, write and offset plots come from the extracted column, the butterfly from the
schematic cell. The offset plot predates the offset bench with floating bit lines.

.. image:: plots/read.png

A read of row 10 at tt (access bench, whole macro, extracted column): clk, the word line, the
bit-line pair of column 0, sense enable and dout0.

.. image:: plots/write.png

A write of 1 over 0 at fs_cold with a 1 ns word-line pulse (write bench, extracted column, no
mismatch): word line, the two cell nodes and the bit-line pair.

.. image:: plots/butterfly.png

Read butterfly of the nominal cell at sf_hot, 1.62 V (snm bench, schematic, no mismatch).

.. image:: plots/offset.png

Sense amplifier offset over the 30 mismatch samples at ff, the corner with the largest spread
(offset bench, extracted column).

Layout
------

One column is drawn: 6.00 um by 97.58 um (585.5 um^2), with the sense amplifier at the bottom, the
write driver, sixteen cells and the precharge at the top. The cell is 6.00 um by 3.19 um
(19.14 um^2), drawn under the logic rules. Bit lines run on metal2 over the whole column, word
lines on metal3 across each cell. The column has zero DRC errors in KLayout's deck and Magic's
full rules and matches its schematic in netgen. The sixteen columns of the macro are not yet a
drawn array.

.. image:: plots/column_layout.png

The column, turned a quarter turn: the sense amplifier is on the left, the precharge on the right.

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
   * - clk
     - input
     - clock; inputs are taken on its rising edge
   * - rst_n
     - input
     - synchronous reset, active low; clears the registers and blocks accesses while low
   * - ce
     - input
     - chip enable; an access starts on a rising clk edge with ce high
   * - we
     - input
     - write enable (1 writes din, 0 reads)
   * - addr0 to addr3
     - input
     - word address
   * - din0 to din15
     - input
     - write data
   * - dout0 to dout15
     - output
     - read data, held until the next read
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operation
---------

On a rising clk edge with ce high, addr, din and we are registered and one self-timed access runs.
A read puts the word on dout within the read access time. A write stores din. With ce low the array
does not move. rst_n is synchronous. Once it has been low for one clk edge it also holds the timing
generator cleared, so a macro powered up in any state is idle after reset.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Clock period
     - 10 ns or more
   * - Clock high and low times
     - 1 ns or more
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 105 C

Results
-------

Every figure comes from the sign-off run of commit ae3cf66 (`signoff run signoff/sram16x16.toml`,
2026-12-25) and from `signoff run signoff/column.toml` on the commit after it, which only adds the
bitline bench to that configuration. In every bench that holds the column, the
column is its flat capacitance extraction (source "extracted column"), and the row decoder,
timing generator and interface logic are schematics. The snm and timing benches use the blocks
alone, as schematics. No figure comes from a model yet. The figure is the worst over the corners
that the row names, and the corner that gave it is listed.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
   * - function_typical: read errors, 2 x 256 bits, tt
     - 0 max
     - 0
     - tt
     - extracted column
   * - function: read errors, 2 x 256 bits, every corner
     - 0 max
     - 0
     - all five
     - extracted column
   * - no_upset: cells changed without a write
     - 0 max
     - 0
     - all five
     - extracted column
   * - read_access: clk to valid dout
     - 5 ns max
     - 3.279 ns
     - ss
     - extracted column
   * - bitline_split at sae
     - 60 mV min
     - 368.9 mV
     - fs_cold
     - extracted column
   * - read_snm, mean - 3 sigma, 1.62 V, 30 samples
     - 80 mV min
     - 239.1 mV
     - sf_hot
     - schematic cell
   * - sense_offset sigma, 30 samples
     - 10 mV max
     - 6.06 mV
     - ff
     - extracted column
   * - write_flip, 30 samples a direction
     - 1 ns max
     - 0.463 ns
     - ss
     - extracted column
   * - write_regen, 30 samples a direction
     - 90 % min
     - 100.03 %
     - fs_cold
     - extracted column
   * - write_energy, random word
     - 6 pJ max
     - 5.975 pJ
     - tt
     - extracted column
   * - hold_low_bitline (stretch)
     - 0 max
     - 0
     - ff, 105 C
     - extracted column
   * - standby_leakage (stretch)
     - 2 uA max
     - 0.080 uA
     - ff, 105 C
     - extracted column
   * - column_write_read: cells 0 and 15 written and read back (project)
     - 0 max
     - 0
     - all five
     - extracted column
   * - column_no_upset (project)
     - 0 max
     - 0
     - all five
     - extracted column
   * - offset_history_gap, every sample (project)
     - 1 mV max
     - 0.625 mV
     - ss
     - extracted column
   * - offset_mean, 30 samples (project)
     - within 2 mV
     - -0.84 mV
     - ff
     - extracted column
   * - write_no_upset, 30 samples (project)
     - 0 max
     - 0
     - ss, fs_cold
     - extracted column
   * - address_margin before wl_en (project)
     - 0.2 ns min
     - 0.458 ns
     - ff
     - extracted column
   * - data_margin before wen (project)
     - 0.2 ns min
     - 0.374 ns
     - ff
     - extracted column
   * - write_pulse_ratio, 30 samples (project)
     - 2 min
     - 3.01
     - tt
     - extracted column
   * - energy_write_check: wrong bits in the written rows (project)
     - 0 max
     - 0
     - tt
     - extracted column
   * - one_access_per_edge, no_stray_row, no_extra_access, startup_clears (project)
     - 0 max
     - 0
     - all five
     - schematic
   * - bitline_before_wordline (project)
     - 0.1 ns min
     - 0.145 ns
     - ff
     - schematic
   * - wordline_before_release (project)
     - 0.1 ns min
     - 0.203 ns
     - ff
     - schematic
   * - release_before_precharge (project)
     - 0 min
     - 0.132 ns
     - ff
     - schematic
   * - wordline_after_sense (project)
     - 0 min
     - 0.056 ns
     - ff
     - schematic
   * - access_in_cycle (project)
     - 8 ns max
     - 6.046 ns
     - ss
     - schematic
   * - timing_bench_reads (project)
     - 0 max
     - 0
     - all five
     - schematic

Not built yet, and open in signoff/pending: the real-number model (model_agreement), the logic
bench and reset test (logic_bench, logic_reset) and the flow of the interface logic
(flow_violations, flow_setup_slack, flow_hold_slack).

Layout
------

One column is drawn: 6.00 um by 97.58 um (585.5 um^2), with the sense amplifier at the bottom, the
write driver, sixteen cells and the precharge at the top. The cell is 6.00 um by 3.19 um
(19.14 um^2), drawn under the logic rules. Bit lines run on metal2 over the whole column, word
lines on metal3 across each cell. The column has zero DRC errors in KLayout's deck and Magic's
full rules and matches its schematic in netgen. A bit line carries 58.9 fF at tt on the extraction
(bitline bench, `make bitline` on the circuits of ae3cf66).

.. image:: plots/column_layout.png

The column, turned a quarter turn: the sense amplifier is on the left, the precharge on the right.

Plots
-----

`make plots` remakes all four on the current circuits. The read and write plots come from the
extracted column, the butterfly from the schematic cell; they were last made on commit ae3cf66.

.. image:: plots/read.png

A read of row 10 at tt (access bench, whole macro, extracted column): clk, the word line, the
bit-line pair of column 0, sense enable and dout0.

.. image:: plots/butterfly.png

Read butterfly of the nominal cell at sf_hot, 1.62 V (snm bench, schematic, no mismatch).

.. image:: plots/write.png

A write of 1 over 0 at fs_cold with a 1 ns word-line pulse (write bench, extracted column, no
mismatch): word line, the two cell nodes and the bit-line pair.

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

Every figure comes from the schematic, from the sign-off run of commit 471cf81 (`signoff run signoff/sram16x16.toml`, 2026-12-25). None comes from a model or an
extracted layout yet; read_access, bitline_split and sense_offset are to be held on the extracted
column, which is not drawn yet. The figure is the worst over the corners that the row names; the
corner that gave it is listed.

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
     - schematic
   * - function: read errors, 2 x 256 bits, every corner
     - 0 max
     - 0
     - all five
     - schematic
   * - no_upset: cells changed without a write
     - 0 max
     - 0
     - all five
     - schematic
   * - read_access: clk to valid dout
     - 5 ns max
     - 2.934 ns
     - ss
     - schematic
   * - bitline_split at sae
     - 60 mV min
     - 541.5 mV
     - fs_cold
     - schematic
   * - read_snm, mean - 3 sigma, 1.62 V, 30 samples
     - 80 mV min
     - 239.1 mV
     - sf_hot
     - schematic
   * - sense_offset sigma, 30 samples
     - 10 mV max
     - 8.04 mV
     - ff
     - schematic
   * - write_flip, 30 samples a direction
     - 1 ns max
     - 0.320 ns
     - ss
     - schematic
   * - write_regen, 30 samples a direction
     - 90 % min
     - 99.988 %
     - fs_cold
     - schematic
   * - write_energy, random word
     - 6 pJ max
     - 4.777 pJ
     - tt
     - schematic
   * - hold_low_bitline (stretch)
     - 0 max
     - 0
     - ff, 105 C
     - schematic
   * - standby_leakage (stretch)
     - 2 uA max
     - 0.080 uA
     - ff, 105 C
     - schematic
   * - address_margin before wl_en (project)
     - 0.2 ns min
     - 0.458 ns
     - ff
     - schematic
   * - data_margin before wen (project)
     - 0.2 ns min
     - 0.365 ns
     - ff
     - schematic
   * - write_pulse_ratio, 30 samples (project)
     - 2 min
     - 4.28
     - tt
     - schematic
   * - energy_write_check: wrong bits in the written rows (project)
     - 0 max
     - 0
     - tt
     - schematic
   * - one_access_per_edge, no_extra_access, startup_clears (project)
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

Not built yet, and open in signoff/pending: the real-number model (model_agreement), the logic
bench and reset test (logic_bench, logic_reset), the flow of the interface logic (flow_violations,
flow_setup_slack, flow_hold_slack) and the drawn column.

Plots
-----

All three come from the schematic, from `make plots` on the circuits of commit 471cf81, which
remakes them.

.. image:: plots/read.png

A read of row 10 at tt (access bench, whole macro): clk, the word line, the bit-line pair of
column 0, sense enable and dout0.

.. image:: plots/butterfly.png

Read butterfly of the nominal cell at sf_hot, 1.62 V (snm bench, no mismatch).

.. image:: plots/write.png

A write of 1 over 0 at fs_cold with a 1 ns word-line pulse (write bench, no mismatch): word line,
the two cell nodes and the bit-line pair.

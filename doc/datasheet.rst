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

The figures are filled in from the sign-off run named in doc/design_notes.rst.

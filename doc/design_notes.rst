Design notes
============

These notes keep what we learned while building the macro: the facts that sized it, each design
failure with its cause and fix, every attempt on a missed row, and the CPU time of the benches.
Every figure comes from the schematic unless it says otherwise, and names the bench and corner.

Corner skew of the kit
----------------------

The kit's corner sections are skewed the other way from what the library header says. A 1/0.15
device at 1.8 V and 27 C gives these drain currents (tests/corner_skew.test checks them within 2%
on every run of the tests):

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

So sf has the fast NMOS and slow PMOS, and fs the reverse. The read-stability corner is sf_hot
(weak pull-ups against strong access devices do not matter much, but strong pull-downs are offset
by a strong access device and the heat) and the write corner is fs_cold, where the slow access
device fights a fast pull-up.

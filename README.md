# biaware-sram: sram16x16

sram16x16 is a 16-word by 16-bit synchronous single-port SRAM macro on SKY130 with 1.8 V devices,
for the register files and small buffers of low-power microcontrollers. It is hand-written SPICE at
transistor level around an 8T cell whose pull-down tails are gated by the opposite bit line. In a
read both bit lines sit near vdd, both tails conduct and the cell behaves as a 6T cell with stacked
pull-downs. In a write the bit line that is driven low cuts the tail under the node that must rise,
so the cell flips through a small access device.

```
 clk rst_n ce we addr[3:0] din[15:0]
      |
 +----v-------------+ clk_g, we_q,  +-------------+ pre_n, wen, sae
 | sram16x16_ctrl   | clear         | timing_gen  |------------------------+
 | (kit cells)      |-------------->|             | wl_en                  |
 |                  | addr_q        +-------------+-----> +-------------+  v
 |                  |-----------------------------------> | row_decoder |--> wl[15:0] --> 16 columns
 |                  | din_q[15:0]                         +-------------+    (16 cells, precharge,
 +------------------+--------------------------------------------------->     write driver,
                                                                             sense amplifier)
                                                             dout[15:0] <-----+
```

Address, data and write enable are registered on the rising edge of clk while ce is high. The kit's
latch clock gate then passes the edge to clk_g, and the timing generator runs one self-timed access
from it: precharge off, word line, sense enable (read) or write enable (write), restore. The clock
period must be at least 10 ns, with high and low times of at least 1 ns. dout holds the last word
read through writes, idle cycles and reset.

## Results

The figures below come from the sign-off run of commit ae3cf66 (`signoff run signoff/sram16x16.toml`,
2026-12-25) and from `signoff run signoff/column.toml` on the commit after it, which only adds the
bitline bench to that configuration. Every bench that holds the column simulates the
flat capacitance extraction of the drawn column (source "extracted"), with the row decoder, timing
generator and interface logic as schematics. The snm bench and the timing bench use the blocks
alone, as schematics. signoff's own table marks a row "on the schematic" whenever any netlist of
its bench is a schematic, which includes the kit's cells in every bench here. No figure comes from
a model yet. The model, logic and flow rows are not built and are open in signoff/pending, so the
run of signoff/sram16x16.toml ends SIGNOFF OPEN; signoff/column.toml ends SIGNOFF PASS.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| function_typical: read errors, 2 x 256 bits, tt | 0 max | 0 | tt | extracted column |
| function: read errors, 2 x 256 bits, every corner | 0 max | 0 | all five | extracted column |
| no_upset: cells changed without a write | 0 max | 0 | all five | extracted column |
| read_access: clk to valid dout | 5 ns max | 3.279 ns | ss | extracted column |
| bitline_split at sae | 60 mV min | 368.9 mV | fs_cold | extracted column |
| read_snm, mean - 3 sigma, 1.62 V, 30 samples | 80 mV min | 239.1 mV | sf_hot | schematic cell |
| sense_offset sigma, 30 samples | 10 mV max | 6.06 mV | ff | extracted column |
| write_flip, 30 samples a direction | 1 ns max | 0.463 ns | ss | extracted column |
| write_regen, 30 samples a direction | 90 % min | 100.03 % | fs_cold | extracted column |
| write_energy, random word | 6 pJ max | 5.975 pJ | tt | extracted column |
| hold_low_bitline (stretch) | 0 max | 0 | ff, 105 C | extracted column |
| standby_leakage (stretch) | 2 uA max | 0.080 uA | ff, 105 C | extracted column |
| column_write_read: cells 0 and 15 written and read back (project) | 0 max | 0 | all five | extracted column |
| column_no_upset (project) | 0 max | 0 | all five | extracted column |
| offset_history_gap, every sample (project) | 1 mV max | 0.625 mV | ss | extracted column |
| offset_mean, 30 samples (project) | within 2 mV | -0.84 mV | ff | extracted column |
| write_no_upset, 30 samples (project) | 0 max | 0 | ss, fs_cold | extracted column |
| address_margin before wl_en (project) | 0.2 ns min | 0.458 ns | ff | extracted column |
| data_margin before wen (project) | 0.2 ns min | 0.374 ns | ff | extracted column |
| write_pulse_ratio, 30 samples (project) | 2 min | 3.01 | tt | extracted column |
| energy_write_check: wrong bits in the written rows (project) | 0 max | 0 | tt | extracted column |
| one_access_per_edge, no_stray_row, no_extra_access, startup_clears (project) | 0 max | 0 | all five | schematic |
| bitline_before_wordline (project) | 0.1 ns min | 0.145 ns | ff | schematic |
| wordline_before_release (project) | 0.1 ns min | 0.203 ns | ff | schematic |
| release_before_precharge (project) | 0 min | 0.132 ns | ff | schematic |
| wordline_after_sense (project) | 0 min | 0.056 ns | ff | schematic |
| access_in_cycle (project) | 8 ns max | 6.046 ns | ss | schematic |
| timing_bench_reads (project) | 0 max | 0 | all five | schematic |

The drawn column is 6.00 um by 97.58 um (585.5 um^2), with a 6.00 um by 3.19 um cell (19.14 um^2).
It has zero DRC errors in KLayout's deck and Magic's full rules and matches its schematic in
netgen. The datasheet (doc/datasheet.rst) has the pins, the operation, the same table and the
plots. Rows that are not met yet, and parts of the specification that are not built yet, are
listed in signoff/pending, which CI prints on every run.

## Commands

On a fresh machine with the tools below:

```
make demo    # writes and reads the checkerboard and its inverse over all 256 bits at tt
make test    # unit tests, then signoff run on every configuration in signoff/
```

`make layout` draws the column with Magic under build/layout. `make plots` remakes the datasheet
plots (it needs gnuplot). `make crossings` runs each block's short benches at the crossing corners
outside CI.

## Tools

The project needs ngspice, Magic, Yosys (with read_slang), Tcl 8.6 with tcllib, GNU make, the
SKY130A kit under PDK_ROOT, and `signoff`, the sign-off tool that judges every row of the
specification and runs KLayout and netgen for the column's DRC and LVS. The layout picture needs
the klayout Python module ($PYTHON_EXE).
`signoff run` ends with one verdict line, and only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list. .ci/run installs the
distribution packages it uses, and fails if a tool of the machine image is missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; sram16x16.sp and sram16x16_ctrl.sp are generated |
| layout/ | the Magic scripts that draw the column, one block a file, and column.tcl that stacks them |
| rtl/ | the interface logic in SystemVerilog |
| benches/ | ngspice decks; function.sp, access.sp and energy.sp are generated |
| scripts/ | netlist and deck generators, and the post scripts that turn bench output into figures |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, the corner skew test, and tests/faults/ with the planted faults |
| doc/ | datasheet, design review, design notes, plots |

# euclase

euclase is a 16-row compute-in-memory column for SKY130 (sky130A) that runs at 0.4 V. It is built from a half-select-free 9T subthreshold bitcell. Each row stores a one-bit weight, each read wordline carries a one-bit input, and the discharge of the read bitline over a replica-timed window encodes the number of rows whose input and weight are both one. A single-slope converter inside the block turns the held bitline voltage into a code.

Every device is an nfet_01v8 or pfet_01v8 of the PDK, drawn in the project's own Magic layout. The sizing scripts and flow scripts are Tcl, the benches are ngspice decks, and Python is used only for the pytest harnesses.

## 1 State

The bitcell (bitcell9t) is sized by the project's engine, built from its sizes to a DRC- and LVS-clean layout, and characterised after extraction by the cell_static testbench. The engine (`tclsh sizing/euclase.tcl`) reads the kit's least sizes and grid, sweeps single devices and two-device stacks and ramps their gates and drains at every corner with one model load per corner, and fits subthreshold and capacitance tables (results/fits, with the report results/characterisation.md). A size that the tables lack is characterised on demand, in one deck per corner that holds every missing size, and cached under build/engine/ondemand, so the engine predicts and sizes at any size on the kit's 0.005 um grid inside its model bins. It takes the threshold sigma of each device from the kit's mismatch expressions, sizes the cell from the paper's ratios (results/sizing.md), predicts its margins and its write settling at tt, ss and ff with their sources (results/predictions.md), and compares them with ngspice (results/accuracy.md). For the committed cell HSNM lies within 0.3% of ngspice, the write trip within 0.7%, the read current within 8% and the write settling within 13% of the extracted cell and 21% of the schematic. The mismatch sigmas lie within 13%, except that of the settling time, which the engine puts 37% above the 40 samples, a miss listed in signoff/pending. Three more sizings (results/sizings) were run on their schematics alone with `make accuracy-sizings`. On a weak latch, whose HSNM mean reads 37.3 mV in ngspice, the engine reads HSNM 7 to 14% high and the write trip 11 to 16% low. On a cell far from the committed sizes HSNM and the write trip lie within 0.5%, but the write settling at ss and its spread read 37% and 49% high, two misses listed in signoff/pending. On the cell sized for static margins alone the write does not settle within the trace at ss on either side or in 15 of 40 samples, and the engine's three-sigma time also lies past it, so those rows agree. The cell's other testbenches are built. half_select writes one row of a two-row, four-column array of the extracted cell for 32 cycles through the project's 4:1 column mux and write drivers (cells/write_mux4.spice, cells/wwl_driver.spice, schematics only so far), and counts the flips of the half-selected and unselected cells. The butterfly curves are drawn in doc/butterfly.svg. DRV, leakage in hold and standby, the sizing knobs that move DRV and the crossing corners are reported in results/bitcell9t.md. The converter (cim_converter), the array (cim_array) and the replica window (cim_replica) are built on their schematics. The pattern bench tests the array and the replica window together and the converter's benches test it alone. The column (cim_column) joins the three on its schematic, and its column deck runs outside CI. The views and the studies are not built yet. Every open item is listed in signoff/pending.

The array holds 16 rows of the cell between two dummy rows, with a write driver for each row, an RBL precharge of three pfets of 96/0.18 um and a load of 14 pfets of 4/4 um in accumulation, about 1.58 pF on RBL in all, one transmission gate for each row from the WIN buffer of the replica window, and footer drivers that STANDBY raises to VDD. Its pattern bench writes the bit planes of the row number and their complements through the array's ports and reads each with the inputs equal to the weights and to their complement. On the schematic no read of 16 is wrong at tt, ss and ff or in 40 samples at tt, the row weights spread by at most 0.373 count over the 40 samples, and the footers settle within 1 mV of VSS 10.9 us after STANDBY falls at ss, against the stated wake time of 20 us (`signoff run` of 2026-12-25 with the cell sized on the kit's grid; results/cim_array.md gives the runs of the earlier cell, which read 0.382 count). The RWL edges scatter by up to 136 ns between rows, 1.7% of the window at ff, inside the 2% that the plan allows.

The replica window (cim_replica) discharges a replica bitline through four copies of the read stack behind copies of the rows' RWL switch. A detector of 16 read stacks against one mirrored stack ends the window through a latch and the WIN buffer, so the charge that the array takes for each count follows the cell. On the schematic the window is 14.8, 28.0 and 7.9 us at tt, ss and ff, the loop from the detector to the fall of RWL takes under a tenth of it, and the charge per count, 23.0 fC at tt, is 1.078 and 0.922 of the design's 22.9 fC at ss and ff against a threefold spread of the cell current. The end-point INL of the front-end charge is at most 0.17 count at the corners and 0.145 to 0.728 count over 40 samples at tt, so one sample misses the 0.65 count of front_inl_mc (`signoff run` of 2026-12-25 with the cell sized on the kit's grid). The INL budget adds to 0.97 to 1.00 count with the worst of 40 samples of the earlier cell, which leaves no room (results/cim_replica.md, whose runs were made with the earlier cell). That miss, the time step of the front end at ff (0.92% against 0.5%) and the misses of the array and replica at the designer's crossings sf, fs, ss_cold and ff_hot are listed in signoff/pending.

The column (cim_column) joins the array, the replica window and the converter with a conversion control that starts the ramp and the ring once the window has ended and START has fallen, and raises DONE when the comparator trips. Its ports are given in results/cim_column.md. The column deck (benches/linearity.sp) writes and reads the patterns of the pattern bench through the column's ports and then converts counts 0 to 16 and two counts 0 with weights zero in one transient, on a bench clock that stands still while a conversion runs. On the schematic, with each count converted shortly after another read, as in the column deck, the INL is 0.197, 0.333 and 0.393 LSB at tt, ss and ff and at most 0.615 LSB over 40 samples at tt, every count raises the code by at least two codes, the gain lies between 2.875 and 4.5 codes per count and the pedestal is at least 9 codes (make column-corners and column-spread on 2026-12-25, results/cim_column.md). A run takes 12 to 23 minutes at tt on one core, 20 times its share of CI, because the array puts about 4800 equations in every Newton iteration of the conversions, so the column deck runs outside CI (signoff/column.toml) and its rows stand in signoff/pending with these figures. The brief's fault halved_read_buffer leaves the INL at 0.458 LSB at most and is listed there too.

The converter discharges RBL through a ramp of three strings of eight read-stack copies in series after the window, and counts the cycles of a ring starved by read-stack copies until a pfet comparator trips. A static seven-bit counter counts down from 127, so the code rises with the count. Bit 0 is a flip-flop of transmission gates, and bits 1 to 6 are flip-flops of clocked inverters, each clocked by the bit below, which cost 24% fewer Newton iterations a ring cycle than transmission gates in every bit. Its bench converts the held levels of counts 0, 8 and 16 on a 1.5 pF capacitor that stands in for RBL, and a second bench clocks the counter through all 128 states. On the schematic the gain is 3.750, 3.4375 and 4.0625 codes per count at tt, ss and ff and the pedestal 16, 23 and 7 codes, with the ring at 9.65, 18.50 and 5.06 us (results/cim_converter.md, from `make converter-corners` on 2026-12-25). The converter misses at the skewed sections sf and fs and at the designer's extremes of temperature, a miss listed in signoff/pending.

A written weight must reach its read level before the column reads it, so write settling is a figure of the cell. cell_static writes each value with the column's write pulse (20 us at half the supply, 1 us edges) and prints write_settle_us, the time from the rise of WWL until the node that rises stays within 10 mV of VDD. The engine sizes the cell for it beside the static margins. The pull-ups are 0.42/0.25 um and the write devices 2.835/1.000 um, so the cell is larger than the cell sized for static margins alone (pull-ups 0.42/0.50 um, write devices 0.84/0.22 um, 41.0 um2), which took about 0.7 ms at ss to settle. On the kit's grid the write devices and the pull-downs (0.600/0.220 um) came out smaller than on the fitted grid (3.00/1.00 and 0.84/0.22 um), and the cell's area fell from 66.2 to 64.6 um2.

The figures of the extracted bitcell below come from `signoff run signoff/cim_column.toml` on 2026-12-25, with the cell that the engine sized on the kit's grid, at 0.4 V and 27 C with gmin at 1e-15 S. Corner figures are the worst of tt, ss and ff, and mismatch figures are over 40 samples at tt. The half-select rows ran with the write path on its schematic, so signoff keeps them open until write_mux4 and wwl_driver are laid out. The earlier cell, sized on the fitted grid with pull-downs of 0.84/0.22 um and write devices of 3.00/1.00 um, is given beside it from the run of 2026-12-24.

| Figure | Value | Earlier cell | Specification |
|---|---|---|---|
| HSNM, worst corner | 161.6 mV (ff) | 158.0 mV (ff) | at least 30 mV |
| HSNM, mean less three sigma | 135.5 mV | 129.7 mV | at least 30 mV |
| Write margin, worst corner | 101.2 mV (ff) | 105.2 mV (ff) | above 0 mV |
| Write margin, mean less three sigma | 67.8 mV | 74.8 mV | above 0 mV |
| Half-select flips, every corner and sample | 0 | 0 | 0 |
| Least Q - QB of a non-target cell, every corner and sample | 55.2 mV | 113.8 mV | measured |
| Leakage, tt | 0.223 pA | 0.193 pA | at most 1 nA |
| Leakage, largest sample | 0.450 pA | 0.354 pA | at most 1 nA |
| Weight-zero share, worst corner | 0.41 count (ff) | 0.40 count (ff) | at most 1 count (own row) |
| Write settling, worst corner | 22.1 us (ss) | 23.3 us (ss) | at most 50 us (own row) |
| Write settling, largest sample | 27.1 us | 22.8 us | at most 50 us (own row) |
| DRV, tt | 70.5 mV | 76.4 mV | measured |
| Cell area | 64.6 um2 | 66.2 um2 | measured |

The least Q - QB of a non-target cell halved with the narrower pull-downs. It comes from sample 21 of the 40, and the next least sample reads 151.5 mV. No cell flips, and no row of the specification bounds the figure.

## 2 Commands

The commands are given in the following table.

| Command | Action |
|---|---|
| `make` | runs the engine's sizing into cells/bitcell9t.sizes.tcl (characterising on demand the sizes that results/fits lacks), then writes the bitcell netlist, the cim_array and cim_replica netlists and the decks of the pattern, standby_wake and column benches, and the bitcell GDS (build/gds) |
| `make test` | builds, runs the pytest suite and `signoff run signoff/cim_column.toml`, then prints signoff/pending |
| `make characterisation` | outside CI: sweeps and fits of tt, ss, ff, sf and fs, the benchmark against one run per point, and the report (JOBS sets the ngspice runs at once) |
| `make predictions` | outside CI: the sizing report, with its trade table and the DRV of each row from cell_static at tt, and the predictions with their sources |
| `make accuracy` | outside CI, after `make signoff`: the predictions against cell_static on the schematic and the extracted cell, with each miss put in signoff/pending |
| `make accuracy-sizings` | outside CI, after `make accuracy`: the predictions against cell_static on the schematics of the three sizings in results/sizings, each in its own section of results/accuracy.md |
| `make butterfly` | after `make signoff`: doc/butterfly.svg, the hold and standby butterflies of its cell_static runs at tt, ss and ff with the largest square of each lobe |
| `make drv-knobs` | outside CI: DRV against one sizing knob at a time on the schematic at tt, and the DRV of each retention criterion (results/bitcell9t.md) |
| `make converter-corners` | outside CI: the converter bench at tt, ss and ff and at the crossing corners (results/cim_converter.md) |
| `make converter-linearity` | outside CI: the converter bench with all 17 counts, for its INL and DNL |
| `make converter-spread` | outside CI: the converter bench over 40 samples at tt (signoff/converter_spread.toml) |
| `make array-corners` | outside CI: the pattern and standby_wake benches at tt, ss and ff (results/cim_array.md) |
| `make array-spread` | outside CI: the pattern bench over 40 samples at tt |
| `make replica-steps` | outside CI: the pattern bench at tt, ss and ff with its largest time step halved (results/cim_replica.md) |
| `make inl-draw` | outside CI: the mismatch draw of the worst front-end INL of 40 samples, without and with the measured bow |
| `make column-corners` | outside CI: the column deck (benches/linearity.sp) at tt, ss and ff (signoff/column.toml) |
| `make column-spread` | outside CI: the column deck over 40 samples at tt |
| `make column-reference` | outside CI: the column deck, the converter and the counter benches with gear integration, chgtol at 1e-18 C and a tenth of their step |
| `make crossings` | outside CI: cell_static and the n and p strength of the extracted cell at the crossing corners of signoff/crossings.toml, with `signoff sim` only |
| `make wiring-bounds` | outside CI: cell_static with the extracted wiring removed at ss and doubled at ff, which stands in for the R and C crossings |

`bash .ci/run` installs what CI uses and calls `make test` with an empty HOME.

## 3 Tools

The build needs the tools below, with sky130A installed under $PDK_ROOT.

| Tool | Use |
|---|---|
| tclsh 8.6 with tcllib | sizing engine and netlist generators |
| ngspice 45 | benches and sizing sweeps, one thread per run |
| Magic 8.3 | layout, DRC and extraction |
| netgen | LVS |
| KLayout | DRC deck of the PDK |
| python3 with pytest | test harnesses |
| `signoff` | the project's sign-off |

## 4 Sign-off

The design is signed off by `signoff run signoff/cim_column.toml`, the sign-off command of this machine. Its limits and corners come from signoff/cim_column.limits.toml, which is a locked copy and is never edited here. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is listed in signoff/pending.

# euclase review table

The design review of the plan found twelve faults, DR-1 to DR-12. The table below names, for each finding, the test or run that covers it in this repository, or the build step of the plan that will. A finding whose part is not built yet is also listed in signoff/pending.

## 1 Findings

| No. | Finding | Covered by | State |
|---|---|---|---|
| DR-1 | The engine ignored mismatch | The rows hsnm_mc and write_margin_mc of `signoff run` (40 samples at tt, extracted cell). The initial sizing sweep ran 40 samples at tt for every candidate (Initial sizing of bitcell9t, section 3). The engine's characterisation and fits (build step 2) are built, and its own mismatch predictions come with build step 3. | partly covered, engine mismatch pending |
| DR-2 | halved_read_buffer cannot fail inl | Read devices are 0.84 um wide or more, enforced by the sizes generator and by tests/test_sizing.py (test_narrow_read_device_refused, test_sizes_sit_on_grid_and_read_devices_wide_enough). The fault entries and the INL case with one half-strength row come with build step 7. | pending |
| DR-3 | weak_write_nmos cannot fail write_margin | The weak_write_nmos fault entry of `signoff run` sets M6 to L = 20 um, the longest length of the kit's model bins, which lowers its current 5.3 times, short of two decades. The write margin stays near 110 mV, so the entry does not catch and stands as a listed miss in signoff/pending. The no-flip path (write_margin_mv = -VDD, write_flipped = 0) is tested in tests/test_cell_static.py (test_no_flip). | no-flip path covered, fault listed |
| DR-4 | The datasheet broke a fresh build | Build step 9. `make` builds no datasheet. | pending |
| DR-5 | No bench measured read current | cell_static prints read_current_na at RBL = VDD and read_current_end_na at RBL = 0.15 V. The accuracy check that fails on a missing figure comes with build step 3. | partly covered, accuracy pending |
| DR-6 | The comparator's common mode moved with the count | Build step 6, the converter testbench. | pending |
| DR-7 | The linearity run cost about eight times its budget | Build step 7, with the run time of each linearity run in results/ci-time.md. | pending |
| DR-8 | The fault phase was a serial tail outside the budget | Each fault entry builds with `make netlist layout` from the committed sizes file, never the sizing scripts. The time of the whole CI run is in results/ci-time.md. | covered |
| DR-9 | The project's own ngspice runs used two threads | Every run folder written by sizing/spice.tcl holds a .spiceinit with `set num_threads=1`, and tests/test_cell_static.py (test_run_folders_single_thread) checks every run folder that the tests write. tests/test_engine.py (test_engine_run_folders) checks the folder of the engine's characterisation in the same way, with its gmin option. | covered |
| DR-10 | Closing the column could not fit one piece of work | Build steps 5 to 7, each with its own testbench. | pending |
| DR-11 | The held RBL drooped by several counts | Build steps 7 and 8, the longer linearity form at ss and ff. | pending |
| DR-12 | rwl_rbl_swap passed the bitcell's own LVS | The [[cell]] entry of bitcell9t declares its ports, and the rwl_rbl_swap fault entry of `signoff run` swaps RWL and RBL on the .subckt line. | covered |

# Unbalanced 2.4 GHz power amplifier on SKY130

```
python3 -m pip install -r requirements.txt && make all && signoff sim signoff/unbalanced_pa.toml sweep --corner tt
make test
```

The first command builds the schematic netlists, the sequencer, the sub-PA layouts and their extracted netlists from source, and runs the main bench, the 2.4 GHz drive sweep of the whole analog core at the typical corner with its ten mismatch samples: a 12 ns staircase of drives, then the drives that decide its figures held for 300 ns each until they are steady. It prints each run's figures, then one line for each row that the sweep feeds, and ends with a line saying that the run is not a sign-off. It exits 0 when every row it judged is met, 1 when one is missed, and 2 when a run cannot be made. The second runs the tests of the project's own measurement and model code, prints pytest's summary and exits 0 only when every test passes.

The sign-off is `signoff run signoff/unbalanced_pa.toml` (or `make signoff`, which runs every configuration). Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and it also exits 0; `SIGNOFF FAIL` exits 1. On the current design all three configurations end `SIGNOFF PASS`. `signoff/pending` lists two of the project's own items, which no check of `signoff` judges: the specification's later work, a 2.2 to 2.6 GHz band sweep and a predistortion table fitted from the model, neither built yet (datasheet, section 10).

## 1. Design

The macro is a 2.4 GHz power amplifier for a low-power OFDM transceiver, built to keep its drain efficiency at 6 dB back-off. An input quadrature hybrid with a coupling of -6 dB sends 0.24 of the drive to a main sub-PA and 0.67 to a larger auxiliary sub-PA biased in class C. The main is biased in deep class AB rather than the class B that the specification names, because its quiescent current buys the small-signal gain. An output hybrid with a coupling of -7 dB adds the two in phase at `rf_out`. Each path passes one coupled and one through section, so both see the same quadrature shift. A matched hybrid gives no load modulation, so at back-off, where only the main conducts, drain efficiency is the main's own times the output hybrid's through share (0.74). The cost is the power that reaches the isolated-port resistor at full drive.

```
              input hybrid (-6 dB)                     output hybrid (-7 dB)
 rf_in --+--> coupled --> main_match --> main_pa (class AB) --> through --+--> rf_out
         |                                                                |
         +--> through --> aux_match  --> aux_pa  (class C)  --> coupled --+
         |                                                                |
        50 ohm (isolated)                                   50 ohm (isolated)

 beta_reference --> tracking_bias --> ibias_main, vbias_main, ithr_aux, ishift_aux, vcas, vcas_aux
 wake_sequencer --> en_ref, en_main, en_aux, ready
```

Both sub-PAs are an `nfet_01v8` common-source device under an `nfet_g5v0d10v5` cascode. The main is 450 um under a 1.3 mm cascode whose gate (`vcas`) is switched to `vdd_bias`. The aux is 1.62 mm under a 4.78 mm cascode whose gate (`vcas_aux`) comes from a clamp: a 5 V mirror into a diode-connected replica of that cascode stacked on an lvt offset diode. At ff_hot the replica sets the line, which keeps the aux Vgd within the thin-oxide limit. The stack needs more than the bias supply at the slow corners, so there the mirror runs in triode and the line sits on or near `vdd_bias`, which gives the aux its cascode headroom. The datasheet, section 1, gives the line and the mirror's current at each corner. Each cascode gate is bypassed inside its sub-PA by two stacked MIM layers along the row (33 pF and 440 pF), because the wide cascodes' source impedance is under an ohm at full drive.

The reference is a beta multiplier in weak inversion whose resistor is n-diffusion, so its current is PTAT over a resistance that moves only 7 % over the process corners. Its start-up branch is held armed in sleep and carries under 1 % of the reference current once it runs. The main's transconductance falls with temperature at a fixed current, and this current rises with it, so the main path gain holds over the corners. `tracking_bias` mirrors about 21 times the reference into a 1/30 replica of the main that sits under a 4-finger replica of the main cascode, inside the main's rows. An lvt follower from the top of that stack drives the gate line (`vbias_main`), and the loop holds the replica's drain at the main's drain voltage, so the main carries a fixed multiple of the replica current at every corner. The aux gate is the voltage of a replica at threshold density, less a shift: an lvt gate voltage over an n-diffusion resistor, dropped across a shift resistor of the same diffusion. The shift is therefore a device voltage that follows no sheet resistance, and it rises at cold, where the aux is strongest. The shift current sunk from the shift node and the copy returned into the replica are mirrored from one diode, the return 1.5 % wider for the sink's higher drain voltage, so the replica carries its own current (datasheet, section 4.3, gives the error). The hybrids are lumped coupled-inductor couplers with `cap_mim_m3_1`, and the inductors are Q-10 models outside the drawn core (`spice/inductor_q10.spice`).

The wake-up sequencer raises `en_ref` when a synchronised `wake` arrives, `en_main` 4 cycles later, `en_aux` 8 cycles later and `ready` 40 cycles later, at 32 MHz. `ready` is a fixed count: it senses no bias line, and the rows on settling show that every line settles before it at every corner. While `en_main` is high and `en_aux` low, `vcas_aux` is precharged from `vdd_bias` through a switch, and a wide copy of the replica stack holds the line near its final level until `en_aux` rises. In sleep the counter's clock is gated, and every bias line, `vcas_aux` included, is held at its rail.

## 2. Interface

The macro's ports are listed below.

| Port | Direction | Domain | Description |
|---|---|---|---|
| rf_in | input | RF | 50 ohm input, DC blocked |
| rf_out | output | RF | 50 ohm output, DC blocked |
| vdd_pa | supply | 3.0 to 3.6 V | drain supply |
| vdd_bias | supply | 1.62 to 1.98 V | bias and logic supply |
| vss | ground | | one substrate ground |
| clk | input | vdd_bias | 32 MHz reference clock, running in sleep |
| rst_n | input | vdd_bias | asynchronous reset, active low |
| wake | input | vdd_bias | burst request |
| ready | output | vdd_bias | high 40 cycles after the enables start |

## 3. Results

The table below is written by `make datasheet` from the last `signoff run signoff/unbalanced_pa.toml`. For each row it gives the figure that signoff judged worst over the corners or mismatch samples (for a row with two bounds, the one nearest either bound), where it fell, the range of the figure, and the corners that the specification names for that row. In that run main_pa and aux_pa are their extracted layouts (capacitance only, identical fingers grouped), and every other block is its schematic with estimated wire loads; signoff labels such a run "on the schematic" because some of its cells are schematics. The model rows come from the model, the sequencer rows from Icarus and from the routed layout, and the rest from transistors.

<!-- results begin -->
<!-- Generated by python3 -m model.datasheet (make datasheet) from the run's spec/table.md; edit model/datasheet.py, not this table. -->

| Row | Limit | Worst | Where | Range | Specification's corners | Status |
|---|---|---|---|---|---|---|
| Saturated output power at 3.0 V | at least 15 dBm | 16.76 dBm | ss_hot vdd=3.0 | 16.76 to 17.725 | every corner | met on the schematic |
| Drain efficiency at 6 dB back-off | at least 17 % | 27.473 % | ff_hot | 27.473 to 30.657 | every corner | met on the schematic |
| Back-off over peak efficiency | at least 0.8 | 0.85019 | ss_cold | 0.85019 to 0.89228 | every corner | met on the schematic |
| Small-signal gain, 2.3 to 2.5 GHz | at least 7 dB | 10.983 dB | ss_hot | 10.983 to 11.659 | every corner | met on the schematic |
| Stability factor mu, 10 MHz to 20 GHz | at least 1 | 1.0009 | ff_hot | 1.0009 to 1.0013 | every corner | met on the schematic |
| Input return loss (stretch) | at least 10 dB | 8.0139 dB | ff_hot | 8.0139 to 9.1098 | every corner | missed on the schematic (stretch) |
| Gate-bias settling after wake | at least 0, at most 1000 ns | 685.45 ns | ss_cold | 481.01 to 685.45 | every corner | met on the schematic |
| Reference start-up | at least 0, at most 500 ns | 96.884 ns | ff_hot | 96.884 to 122.4 | every corner | met on the schematic |
| Quiescent current | at most 10 mA | 7.644 mA | tt | 7.644 | tt | met on the schematic |
| Quiescent current, 10 mismatch samples | at most 10 mA | 8.1978 mA | tt sample 9 | 7.1215 to 8.1978 | tt | met on the schematic |
| Power-down current | at most 10 uA | 1.5863 uA | ff_hot | 1.5863 | ff_hot | met on the schematic |
| Burst output power from sleep at +12 dBm | at least 15 dBm | 17.95 dBm | tt | 17.95 | tt | met on the schematic |
| Ready after the later gate settles | at least 0 ns | 658.28 ns | ss_cold | 658.28 to 862.79 | every corner | met on the schematic |
| Back-off efficiency, model against transistors | at least 0, at most 3 pp | 0.6649 pp | tt | 0.6649 to 1.2952 | every corner | met on the schematic |
| EVM of 256-QAM OFDM on the model (stretch) | at most 5 % | 19.489 % | ss_cold | 14.6 to 19.489 | every corner | missed on the schematic (stretch) |
| Thin-oxide terminal voltage (project row) | at most 1.98 V | 1.9206 V | ss_cold | 1.5875 to 1.9206 | every corner | met on the schematic |
| Aux current at back-off (project row) | at most 1.2 mA | 0.98055 mA | ss_cold | 0.67894 to 0.98055 | every corner | met on the schematic |
| Main path gain (project row) | at least 17.5 dB | 18.319 dB | ss_hot | 18.319 to 19.429 | every corner | met on the schematic |
| Enabled current at every corner (project row) | at most 10 mA | 9.5051 mA | ff_hot | 5.9875 to 9.5051 | every corner | met on the schematic |
| Cascode-gate settling after wake (project row) | at least 0, at most 1000 ns | 760.42 ns | ss_hot | 366.04 to 760.42 | every corner | met on the schematic |
| Ready after the last of four lines (project row) | at least 0 ns | 601.05 ns | ss_hot | 601.05 to 797.22 | every corner | met on the schematic |
| Main gate loop phase margin (project row) | at least 45 deg | 71.82 deg | ss_hot | 71.82 to 73.964 | every corner | met on the schematic |
| Main gate loop start-up (project row) | at least 0, at most 1000 ns | 142.88 ns | ff_hot | 142.88 to 244.49 | every corner | met on the schematic |
| Cascode-gate excursion past final (project row) | at most 10 % | 3.7479 % | ff_hot | 0.00046628 to 3.7479 | every corner | met on the schematic |
| Bias supply current at every corner (project row) | at most 1 mA | 0.91768 mA | ff_hot | 0.51282 to 0.91768 | every corner | met on the schematic |
| Bias supply current, tt (project row) | at most 0.9 mA | 0.74582 mA | tt | 0.74582 | tt | met on the schematic |
| Bias headroom beyond Vdsat, least (project row) | at least 100 mV | 126.91 mV | ff_hot | 126.91 to 203.05 | every corner | met on the schematic |
| Aux replica current error (project row) | at least -5, at most 5 % | -2.5066 % | ss_cold | -2.5066 to 0.64639 | every corner | met on the schematic |
| Reference start-up branch, share of iref (project row) | at most 1 % | 0.16428 % | ff_hot | 0.0077482 to 0.16428 | every corner | met on the schematic |
| Output drift of a held sweep drive (project row) | at least 0, at most 0.02 dB | 0.0012415 dB | ss_cold | 0.0012415 to 0.0032034 | every corner | met on the schematic |
| Efficiency drift of a held sweep drive (project row) | at least 0, at most 0.1 pp | 0.0027105 pp | ff_hot | 0.0027105 to 0.0080003 | every corner | met on the schematic |
| Peak output, grouped against finger netlist (project row) | at least 0, at most 0.05 dB | 2.5134e-09 dB | ss_hot | 2.5134e-09 to 4.2079e-07 | every corner | met on the schematic |
| Peak efficiency, grouped against finger netlist (project row) | at least 0, at most 0.2 pp | 3.3567e-09 pp | ss_hot | 3.3567e-09 to 1.086e-07 | every corner | met on the schematic |
| Sequencer testbench mismatches | at most 0 | 0 | tt | 0 | tt | met |
| Sequencer unknowns after reset | at most 0 | 0 | tt | 0 | tt | met |
| Sequencer routing, antenna and DRC violations | at most 0 | 0 | tt | 0 | tt | met |
| Sequencer setup slack, 5 % derate | at least 0 ns | 12.943 ns | tt | 12.943 | tt | met |
| Sequencer hold slack, 5 % derate | at least 0 ns | 0.1459 ns | tt | 0.1459 | tt | met |
<!-- results end -->

The input return loss and the EVM are stretch rows, which `signoff run` prints as missed and which gate nothing. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the least, typical and greatest value of each figure over the corners, and [doc/design_notes.rst](doc/design_notes.rst) gives each row's margin at its worst corner beside the previous revision's. The drawn cores pass their own configurations with zero DRC errors and an LVS match. Four planted faults, each a patch applied to a copy, are caught by the sign-off runs of `signoff/unbalanced_pa.toml` and `signoff/main_pa.toml`.

## 4. Views

Each block has one view of each kind, under the same name.

| Block | Schematic | Layout | Bench |
|---|---|---|---|
| beta_reference | xschem/beta_reference.sch | | benches/startup.sp |
| tracking_bias | xschem/tracking_bias.sch | | benches/wake.sp, loop.sp |
| main_pa | xschem/main_pa.sch | layout/main_pa.tcl | benches/path.sp, main_quiescent.sp |
| aux_pa | xschem/aux_pa.sch | layout/aux_pa.tcl | benches/path.sp, aux_quiescent.sp |
| main_match, aux_match | xschem/main_match.sch, xschem/aux_match.sch | | benches/path.sp |
| input_hybrid, output_hybrid | xschem/input_hybrid.sch, xschem/output_hybrid.sch | | benches/hybrid.sp |
| wake_sequencer | rtl/wake_sequencer.sv | | rtl/wake_sequencer_tb.sv (`make rtl-test`) |
| top level | spice/unbalanced_pa.spice | | benches/sweep.sp (run by model/sweep.py and model/fingers.py), smallsignal.sp, sleep.sp, burst.sp |
| behavioural model | model/unbalanced_model.py | | model/bench.py with benches/model_hybrids.sp, path.sp, sweep.sp |

`make layout` writes `build/layout/main_pa.gds` and `aux_pa.gds` from the Magic scripts, and `make extracted` writes the extracted netlists that every whole-core bench simulates, with the fingers that Magic extracts one by one grouped by `layout/merge_fingers.py` into one device with m set to their count for each set of identical fingers. The `fingers` bench holds that netlist to the finger-by-finger one at every corner. `make layout-plots` draws `doc/main_pa_layout.png` and `doc/aux_pa_layout.png` from the GDS. `make plots` draws them too, then runs the sweep, small-signal, burst and model benches afresh at the four corners into `build/plots/runs` (on two cores, without mismatch samples) and draws `doc/sweep_corners.png`, `doc/backoff_model.png`, `doc/sparameters.png` and `doc/wake.png` with `model/plots.py`. Each picture names its generator and its runs in a PNG text chunk. `python3 -m model.plots --runs build/plots/runs sweep_corners` redraws some of them from runs already made, and checks each run against what `signoff sim` printed, kept as `sim.log` in that folder. Each core has its own configuration, `signoff/main_pa.toml` and `signoff/aux_pa.toml`, with one row on its quiescent current at the replica ratio.

The `model` bench (`python3 -m model.bench`) simulates both hybrids and both sub-PA paths at each corner, builds the behavioural model of `model/unbalanced_model.py` from them, runs the whole-macro sweep in the same command and prints the model's difference in back-off efficiency and its EVM (`model/evm.py`). `make records` runs the model bench at the four corners and a 1,024-symbol EVM and ACLR record on each model. `make flow` takes the sequencer through the stock OpenROAD flow on sky130hd (`flow/run_flow.sh`), and the `flow` bench runs the same script. `make datasheet` writes the characteristics tables of `doc/datasheet.rst` and the results table above from the run folders of the last `signoff run signoff/unbalanced_pa.toml`. `make help` lists the targets.

The RF figures are computed by `model/post.py` from the files that the benches write, with the measurements of `model/measure.py`; `model/sweep.py` runs the sweep's staircase and its held drives, and `model/fingers.py` the staircase on both netlists. The review of the plan is in [doc/design_review.rst](doc/design_review.rst), and the design failures, attempts, crossings and layout notes are in [doc/design_notes.rst](doc/design_notes.rst).

## 5. Tools

The project needs the `signoff` command, which runs the benches at every corner and judges each row. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `.ci/run` builds everything, runs the tests and runs `signoff run` on every configuration in `signoff/`. In a clean clone with an empty HOME it took 24 min 57 s of wall time on an 8-core machine, most of it in the sweep's held drives and in the `fingers` bench, whose finger-by-finger staircase takes about 9 minutes a corner. It also needs ngspice, xschem, Magic, Netgen, Yosys, Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and KLayout, the SKY130 PDK under `PDK_ROOT`, KLayout's Python module for the layout pictures, and Python 3 with the packages in `requirements.txt` (matplotlib only for `make plots`).

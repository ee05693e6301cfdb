# Unbalanced 2.4 GHz power amplifier on SKY130

```
python3 -m pip install -r requirements.txt && make all && signoff sim signoff/unbalanced_pa.toml sweep --corner tt
make test
```

The first command builds the schematic netlists, the sequencer, the sub-PA layouts and their extracted netlists from source, and runs the main bench, the 2.4 GHz drive sweep of the whole analog core at the typical corner. The second runs the tests of the project's own measurement code.

## 1. Design

The macro is a 2.4 GHz power amplifier for a low-power OFDM transceiver, built to keep its drain efficiency at 6 dB back-off. An input quadrature hybrid with a coupling of -6 dB sends 0.24 of the drive to a main sub-PA and 0.67 to a larger auxiliary sub-PA biased in class C. The main is biased in deep class AB (14 uA/um, a 210 degree conduction angle at full drive) rather than the class B that the specification names, because its quiescent current buys the small-signal gain. An output hybrid with a coupling of -6 dB adds the two in phase at `rf_out`. Each path passes one coupled and one through section, so both see the same quadrature shift. A matched hybrid gives no load modulation, so at back-off, where only the main conducts, drain efficiency is the main's own times the output hybrid's through share (0.68). The cost is the power that reaches the isolated-port resistor at full drive.

```
              input hybrid (-6 dB)                     output hybrid (-6 dB)
 rf_in --+--> coupled --> main_match --> main_pa (class AB) --> through --+--> rf_out
         |                                                                |
         +--> through --> aux_match  --> aux_pa  (class C)  --> coupled --+
         |                                                                |
        50 ohm (isolated)                                   50 ohm (isolated)

 beta_reference --> tracking_bias --> ibias_main, ithr_aux, ishift_aux, vcas, vcas_aux
 wake_sequencer --> en_ref, en_main, en_aux, ready
```

Both sub-PAs are an `nfet_01v8` common-source device under an `nfet_g5v0d10v5` cascode. The main is 450 um under a 1.3 mm cascode whose gate (`vcas`) is switched to `vdd_bias`. The aux is 1.62 mm under a 4.8 mm cascode whose gate (`vcas_aux`) comes from a diode-connected replica of that cascode stacked on an lvt offset diode, so it tracks the cascode threshold over corner and supply and keeps the aux Vgd within the thin-oxide limit. A beta-multiplier reference feeds `tracking_bias`, which mirrors it into a replica of each stage. The main gate is the gate voltage of a 1/30 replica at a fixed current density, so the quiescent current (6.3 mA at tt) tracks threshold. The aux gate is the voltage of a replica at threshold density, less a shift current times a resistor of the same poly. Part of the shift current comes from `vdd_pa`, so the aux turns on later when the drain supply is higher. The hybrids are lumped coupled-inductor couplers with `cap_mim_m3_1`, and the inductors are Q-10 models outside the drawn core (`spice/inductor_q10.spice`).

The wake-up sequencer raises `en_ref` when a synchronised `wake` arrives, `en_main` 4 cycles later, `en_aux` 8 cycles later and `ready` 40 cycles later, at 32 MHz. In sleep its counter's clock is gated, and every bias line, `vcas_aux` included, is held at its rail.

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

The table gives the worst figure over the four corners (tt, ss_cold, ss_hot and ff_hot) of one `signoff run signoff/unbalanced_pa.toml`. In that run main_pa and aux_pa are their extracted layouts (capacitance only, parallel fingers merged), and every other block is its schematic with estimated wire loads. The sign-off command labels such a run "on the schematic", because some of its cells are schematics.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Saturated output power at 3.0 V | at least 15 dBm | 15.70 dBm | ss_hot |
| Drain efficiency at 6 dB back-off | at least 17 % | 23.7 % | ff_hot |
| Back-off over peak efficiency | at least 0.8 | 0.816 | ff_hot |
| Small-signal gain, 2.3 to 2.5 GHz | at least 7 dB | 8.42 dB | ss_cold |
| Stability factor mu, 10 MHz to 20 GHz | at least 1 | 1.0009 | ff_hot |
| Least mu from 0.3 to 10 GHz, the working margin (printed) | | 1.10 | ss_cold |
| Input return loss (stretch) | at least 10 dB | 8.9 dB (missed) | ff_hot |
| Gate-bias settling after wake | at most 1000 ns | 712 ns | ss_hot |
| Reference start-up | at most 500 ns | 74 ns | ss_cold |
| Quiescent current | at most 10 mA | 7.41 mA | tt |
| Quiescent current, 10 mismatch samples | at most 10 mA | 7.99 mA | tt |
| Power-down current | at most 10 uA | 1.24 uA | ff_hot |
| Burst output power from sleep at +12 dBm | at least 15 dBm | 17.56 dBm | tt |
| Ready after the later gate settles | at least 0 ns | 631 ns | ss_hot |
| Thin-oxide terminal voltage (project row) | at most 1.98 V | 1.85 V | ss_cold |
| Aux current at back-off (project row) | at most 1.2 mA | 3.99 mA (missed) | ss_cold |
| Main path gain (project row) | at least 16.5 dB | 16.55 dB | ss_cold |
| Back-off efficiency, model against transistors | at most 3 pp | 1.06 pp | ss_hot |
| EVM of 256-QAM OFDM on the model (stretch) | at most 5 % | 15.3 % (missed) | ff_hot |
| Sequencer testbench mismatches and unknowns after reset | 0 | 0 and 0 | RTL |
| Sequencer routing, antenna and DRC violations | 0 | 0 | routed |
| Sequencer setup and hold slack, 5 % derate | at least 0 ns | 12.94 and 0.146 ns | slow, fast |

The aux current at back-off, the project's class-C depth row, is missed at ss_cold and tt and stands in `signoff/pending` with its attempts in [doc/design_notes.rst](doc/design_notes.rst). The input return loss and the EVM are stretch rows, which `signoff run` prints as missed and which gate nothing. The EVM is missed because the gain falls by 3.4 to 6.8 dB from small signal to peak, and no predistortion is applied. The model rows come from the model, the sequencer rows from Icarus and from the routed layout, and the rest from transistors. The drawn cores pass their own configurations with zero DRC errors and an LVS match: main_pa covers 14,733 um2 and aux_pa 89,213 um2. Four planted faults, each a patch applied to a copy, are caught by the sign-off runs of `signoff/unbalanced_pa.toml` and `signoff/main_pa.toml`. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the least, typical and greatest value of each figure over the corners.

## 4. Views

Each block has one view of each kind, under the same name.

| Block | Schematic | Layout | Bench |
|---|---|---|---|
| beta_reference | xschem/beta_reference.sch | | benches/startup.sp |
| tracking_bias | xschem/tracking_bias.sch | | benches/wake.sp |
| main_pa | xschem/main_pa.sch | layout/main_pa.tcl | benches/path.sp, main_quiescent.sp |
| aux_pa | xschem/aux_pa.sch | layout/aux_pa.tcl | benches/path.sp, aux_quiescent.sp |
| main_match, aux_match | xschem/main_match.sch, xschem/aux_match.sch | | benches/path.sp |
| input_hybrid, output_hybrid | xschem/input_hybrid.sch, xschem/output_hybrid.sch | | benches/hybrid.sp |
| wake_sequencer | rtl/wake_sequencer.sv | | rtl/wake_sequencer_tb.sv (`make rtl-test`) |
| top level | spice/unbalanced_pa.spice | | benches/sweep.sp, smallsignal.sp, sleep.sp, burst.sp |
| behavioural model | model/unbalanced_model.py | | model/bench.py with benches/model_hybrids.sp, path.sp, sweep.sp |

`make layout` writes `build/layout/main_pa.gds` and `aux_pa.gds` from the Magic scripts, and `make extracted` writes the extracted netlists that every whole-core bench simulates, with the parallel fingers that Magic extracts one by one summed by `layout/merge_fingers.py`. `make layout-plots` draws `doc/main_pa_layout.png` and `doc/aux_pa_layout.png` from the GDS. `make plots` draws them too, then runs the sweep, small-signal, burst and model benches afresh at the four corners into `build/plots/runs` (on two cores, without mismatch samples) and draws `doc/sweep_corners.png`, `doc/backoff_model.png`, `doc/sparameters.png` and `doc/wake.png` with `model/plots.py`. Each picture names its generator and its runs in a PNG text chunk. `python3 -m model.plots --runs build/plots/runs sweep_corners` redraws some of them from runs already made, and checks each run against what `signoff sim` printed, kept as `sim.log` in that folder. Each core has its own configuration, `signoff/main_pa.toml` and `signoff/aux_pa.toml`, with one row on its quiescent current at the replica ratio.

The `model` bench (`python3 -m model.bench`) simulates both hybrids and both sub-PA paths at each corner, builds the behavioural model of `model/unbalanced_model.py` from them, runs the whole-macro sweep in the same command and prints the model's difference in back-off efficiency and its EVM (`model/evm.py`). `make records` runs the model bench at the four corners and a 1,024-symbol EVM and ACLR record on each model. `make flow` takes the sequencer through the stock OpenROAD flow on sky130hd (`flow/run_flow.sh`), and the `flow` bench runs the same script. `make datasheet` writes the characteristics tables of `doc/datasheet.rst` from the run folders of the last `signoff run signoff/unbalanced_pa.toml`.

The RF figures are computed by `model/post.py` from the files that the benches write, with the measurements of `model/measure.py`. The review of the plan is in [doc/design_review.rst](doc/design_review.rst), and the design failures, attempts, crossings and layout notes are in [doc/design_notes.rst](doc/design_notes.rst).

## 5. Tools

The project needs the `signoff` command, which runs the benches at every corner and judges each row. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `.ci/run` builds everything, runs the tests and runs `signoff run` on every configuration in `signoff/`. In a clean clone with an empty HOME it took 3 min 28 s and 3 min 54 s of wall time in two runs on an 8-core machine. It also needs ngspice, xschem, Magic, Netgen, Yosys, Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and KLayout, the SKY130 PDK under `PDK_ROOT`, KLayout's Python module for the layout pictures, and Python 3 with the packages in `requirements.txt` (matplotlib only for `make plots`).

# Limtank

Limtank is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V, the sampling clock of a
high-speed ADC. It carries the capacitive-feedback cross-coupled LC oscillator of a published 76 GHz
BiCMOS imaging synthesizer ("A 76GHz PLL for mm-Wave Imaging Applications", Nguyen, Kim and Sodini,
IEEE MTT-S IMS 2010, section III) down to this process. The pair's gates are AC-coupled through MIM
feedback capacitors and biased through resistors, and each varactor is an inversion-mode pfet_01v8
in series with a cap_mim_m3_1 whose middle node is biased through a resistor, so the varactor bias
is set apart from the pump's swing. The reference (121.9 to 128.1 MHz) is multiplied by 32 to 3.90
to 4.10 GHz with a 5 MHz loop bandwidth, and the output is a differential CML clock into the ADC's
clock load.

## 1. Status

The whole loop locks on first-cut transistors at the typical corner, and also at the slow and fast
corners (schematic view with junction areas and estimated wire loads). Every analog block is a
transistor circuit of kit devices, and nothing ideal stands in or between the blocks. The logic, the
real-number model, the oscillator layout, the planted faults and the datasheet are not built yet,
and stand with every unmet row in `signoff/pending`, which CI prints.

## 2. Block diagram

```
 ref_in --50R--> ref_buffer --ref--+---------------------> pfd --up,dn--> charge_pump --> loop_filter --vctrl--+
                                   +---------------------> lock_window --> outside                             |
                                   +--> tspc_div2 --> clk_ctrl                                                  v
                                                                      bias_cgm --nbias--> vco_bias --> vco_core <--> vco_coil
                                                                                                          |
         fb (125 MHz) <-- tspc_div2 x3 <-- cml_to_cmos <-- cml_div2 <-- cml_div2 <--------------------+
            +--> tspc_div2 --> fb_count (fvco/64)                                                      +--> cml_buffer --> clk_p, clk_n
```

## 3. Results

The table gives the figures of each corner from the schematic view. Each figure names its bench in
`signoff/limtank.toml`.

| Figure | tt | ss | ff | Limit | Bench | Status |
|---|---|---|---|---|---|---|
| Largest phase error, last ten reference cycles (ps) | 3.1 | 19.6 | 7.1 | 100 at most | loop | met |
| Supply power of the locked loop (mW) | 18.3 | 16.8 | 19.9 | 35 at most, tt | loop | met |
| Output frequency error, last ten cycles (ppm) | 28.6 | -1.3 | 7.6 | | loop | printed |
| Band and settled vctrl (V) | 3, 0.904 | 1, 0.807 | 6, 0.848 | | loop | printed |
| Settling to 100 ps from a 1 ns phase error (ns) | 559 | 304 | 444 | | loop | printed |
| Lowest frequency covered (GHz) | 3.583 | 3.403 | 3.796 | 3.90 at most | vco | met |
| Highest frequency covered (GHz) | 4.400 | 4.172 | 4.626 | 4.10 at least | vco | met |
| Least overlap of adjacent bands (MHz) | 108.6 | 67.7 | 128.6 | 20 at least | vco | met |
| Oscillator gain near 4.0 GHz (MHz/V) | -284 | -277 | -260 | -312 to -168 | vco | met |
| Tank amplitude per side, least to greatest (V) | 0.40 to 0.56 | 0.33 to 0.52 | 0.49 to 0.61 | 0.45 to 0.6 | vco | missed, listed |
| Drain peak above vdd (V) | 0.43 | 0.40 | 0.49 | 0.6 at most | vco | met |
| Bank switch: lowest node, largest gate-drain (V) | -0.03, 1.83 | -0.04, 1.75 | -0.03, 1.92 | -0.25 at least, 1.95 at most | vco | met |
| Capacitance on vctrl at 0.45, 0.85, 1.25 V (pF) | 0.65, 0.83, 1.01 | 0.70, 0.97, 1.04 | 0.60, 0.78, 0.95 | 0.6 to 1.0 | vco | 1.25 V missed, listed |
| Reference settling from enable, vgate, vmid, vctrl (ns) | 120, 143, 156 | 160, 190, 209 | 85, 95, 101 | 400 at most | vco_bias_start | met |
| PFD overlap at zero phase error (ns) | 0.31 | 0.43 | 0.23 | 1.3 at most | pfd_cp | met |
| Pump up/down mismatch at 0.45 and 1.25 V (%) | 0.03, 0.19 | 0.03, 0.30 | 0.03, 0.23 | 4 at most | pfd_cp | met |
| Pump current times R1 (V) | 4.51 | 4.26 | 4.73 | 4.0 to 5.0 | pfd_cp | met |
| Division ratio at 3.4 and 4.6 GHz | 32.00, 32.00 | 32.01, 32.01 | 32.00, 32.00 | 31.9 to 32.1 | divider | met |
| Divider chain and output buffer power (mW) | 3.42, 6.33 | 3.24, 5.26 | 3.69, 6.99 | 5.4, 7.2 at most | divider | met |
| Lock window flag at 0, 0.3, 0.8 ns each way | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | lock_window | met |

All figures come from one `signoff run signoff/limtank.toml` of this version, on the schematic view, with the kit's
models at each corner (tt 1.8 V 27 C; ss 1.71 V 125 C with high R and C; ff 1.89 V -40 C with low R
and C). The oscillator power alone is 8.1 mW at tt (vco bench). The rows of phase noise, jitter,
spur, static phase, loop dynamics, cold start, model agreement, logic and flow are not measured yet
and stand in `signoff/pending`.

The loop was first closed on behavioural stand-ins of every block in a scratch run, which are not
kept. It was then run with every block on transistors at once, and locked at the first attempt, so
no block had to be swapped in alone. The loop bench takes the two bands nearest 4.0 GHz at mid
window, sweeps them finely on the oscillator bench's circuit, and corrects the preset vctrl by the
frequency of the whole loop deck with the pump held off. It starts with the feedback edge 1 ns behind
the reference at the first edge that the PFD compares after cp_en, and runs on in pieces until the
last ten cycles are within 100 ps. It fails on an operating point that fell back to a transient
ramp, on vctrl more than 10 mV from its preset at the release, on a first phase error more than
100 ps from its aim, and on a cycle slip. `doc/lock_transient.png` shows the typical run and
`doc/tuning_curves.png` the typical tuning curves.

## 4. Use

These commands run on a fresh machine of this kind from the project's root.

| Command | What it does |
|---|---|
| `make` | Netlists the leaves from xschem, runs the typical closed loop on transistors (`signoff sim signoff/limtank.toml loop --corner tt`, about 22 CPU minutes) and draws `doc/lock_transient.png` |
| `make check` | Runs the unit tests of the measurement code and `signoff run` on every configuration in `signoff/`; this is the test command that `.ci/run` calls |

The project needs the `signoff` command of this machine, with ngspice, xschem and the SKY130 kit
under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A run that
ends `SIGNOFF OPEN` has failed nothing that is not listed in `signoff/pending`. The Python packages
(numpy, scipy, matplotlib, pytest) are installed by `.ci/run`.

## 5. Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one xschem schematic and symbol each, sizes explained beside the devices |
| `spice/` | Hand-written levels above the leaves: `vco`, `divider`, `limtank`, and the coil model `vco_coil` |
| `benches/` | ngspice decks and command benches, and the measurement code they share |
| `signoff/` | Sign-off configuration, locked limits and the list of open items |
| `tests/` | Unit tests of the measurement code |
| `doc/` | Design review table, design failures and plots |

## 6. Bench run times

Each bench run is one ngspice thread. The table gives the minutes from the first to the last file of
each run folder in the run of section 3.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 32.6 | 34.5 | 34.9 |
| vco | 5.0 | 6.5 | 6.8 |
| lock_window | 2.5 | 2.1 | 2.3 |
| pfd_cp (each of 10 mismatch samples about the same at tt) | 1.4 | 1.4 | 1.5 |
| divider | 1.3 | 1.3 | 1.2 |
| vco_bias_start | under 0.1 | under 0.1 | under 0.1 |

The whole run took 39 minutes on 8 cores, the loop at ff being the longest path. `.ci/run` prints
the same times for its own run, from the first to the last file of each run folder.

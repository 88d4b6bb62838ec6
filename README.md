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

The whole loop locks on first-cut transistors at the typical corner (schematic view, estimated wire
loads). Every analog block is a transistor circuit of kit devices. The logic, the real-number model,
the slow and fast corners, the oscillator layout, the planted faults and the datasheet are not built
yet, and stand with every unmet row in `signoff/pending`, which CI prints.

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

The table gives the figures of the typical corner (tt, 1.8 V, 27 C) from the schematic view. Each
figure names its bench in `signoff/limtank.toml`; they come from the run that the last column names.

RESULTS_TABLE

## 4. Use

These commands run on a fresh machine of this kind from the project's root.

| Command | What it does |
|---|---|
| `make` | Netlists the leaves from xschem, runs the typical closed loop on transistors (`signoff sim signoff/limtank.toml loop --corner tt`, about 30 CPU minutes) and draws `doc/lock_transient.png` |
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

CPU minutes of each bench at tt, from the log of the run named in section 3 (one ngspice thread each).

BENCH_TIMES

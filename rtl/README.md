# pll_ctrl

## 1. Design

pll_ctrl is the Limtank controller. It runs on clk, the reference divided by 2 (60.95 to 64.05 MHz), brings up the bias and the oscillator, finds the oscillator band by counting fb_count, sets the pump trim of that band, releases the loop and watches the lock window. The edges of fb_count are counted in their own domain, and a watchdog in that domain drops lock and the pump when clk stops. Reset is asserted asynchronously and released on clk, and it leaves the PLL enabled, so the loop locks from cold start without a register write. Every flip-flop has an asynchronous reset, and the design has no latches.

The trim defaults are kept in `pll_ctrl_trim.svh` as eight scalar parameters (TRIM_DEFAULT_0 to TRIM_DEFAULT_7), because Icarus 13 does not accept array parameters. Compilers need the include path (`-I rtl`).

## 2. Ports

The ports are listed below.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | Reference divided by 2 |
| rst_n | in | 1 | Asynchronous reset, active low |
| fb_count | in | 1 | Oscillator divided by 64, both edges counted |
| outside | in | 1 | Lock window flag, asynchronous |
| spi_sclk, spi_csn, spi_mosi | in | 1 each | Register port, oversampled by clk |
| spi_miso | out | 1 | Register port read data |
| bias_en | out | 1 | Bias references on |
| fast | out | 1 | Bias filter bypass |
| vco_en | out | 1 | Oscillator tail on |
| preset | out | 1 | Holds C1 and vctrl at vmid |
| cp_en | out | 1 | Pump enabled |
| band | out | 3 | Bank code, 0 fastest and 7 slowest |
| trim | out | 3 | Pump current trim |
| lock | out | 1 | Loop locked |
| cal_fail | out | 1 | Calibration failed |

## 3. Sequence

The sequencer moves through the states below. The outputs are registered and follow the state, and the code is the value read in STATUS.

| Code | State | Cycles | bias_en | fast | vco_en | preset | cp_en | band |
|---|---|---|---|---|---|---|---|---|
| 0 | IDLE | while disabled | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 | BIAS_FAST | 24 | 1 | 1 | 0 | 1 | 0 | trial |
| 2 | BIAS_SETTLE | 8 | 1 | 0 | 0 | 1 | 0 | trial |
| 3 | OSC_START | 16 | 1 | 0 | 1 | 1 | 0 | trial |
| 4 | SEARCH_START | 64 | 1 | 1 | 1 | 1 | 0 | trial |
| 5 | BAND_CHANGE | 4 | 1 | 1 | 1 | 1 | 0 | trial |
| 6 | BAND_WAIT | 8 | 1 | 1 | 1 | 1 | 0 | trial |
| 7 | COUNT | 96 | 1 | 0 | 1 | 1 | 0 | trial |
| 8 | BAND_SET | 4 | 1 | 1 | 1 | 1 | 0 | result |
| 9 | TRACK | until lock is lost | 1 | 0 | 1 | 0 | 1 | result |
| 10 | FAILED | until restart | 1 | 0 | 1 | 1 | 0 | result |
| 11 | REF_LOST | until clk returns | 1 | 0 | 1 | 0 | 0 | result |

From reset the pump is released about 442 clk cycles after rst_n rises (7.07 us at a 125 MHz reference). BAND_CHANGE, BAND_WAIT and COUNT run once for each of the three bits, and BAND_SET loads the chosen band and its trim with fast and preset still high. Every search, repeats included, starts in SEARCH_START, so C1 and the references leave any rail before the first decision. With manual band set, band is the BAND register in every state.

## 4. Band search

The search decides the band code from the most significant bit down. Decision k sets the band to the bits already decided with bit k clear and every lower bit set, which is the fastest band that setting bit k would exclude. Both edges of fb_count are then counted over 96 clk cycles. At an oscillator frequency of 32 times the reference the count is 192, and one count is the reference frequency divided by 6 (about 21 MHz). Bit k is set when the count exceeds 194, that is, when that band is faster than the target by more than half a band step. The search therefore ends on the band nearest the target, within half a step plus one count.

Two 8-bit counters, one on each edge of fb_count, run in the fb_count domain and cross to clk in Gray code through two flip-flops. The count is the sum of both differences over the window, and the last count is kept in COUNT.

## 5. Lock and calibration failure

outside passes two flip-flops. Lock is asserted after 16 consecutive clk samples with outside low, and it is dropped when 4 of the last 16 samples read outside high. Lock is only judged in TRACK.

Calibration fails when lock has not been asserted 256 cycles after the pump is released. The search is then repeated once from SEARCH_START, and if the repeat also fails cal_fail is asserted and the sequencer waits in FAILED with the pump off and vctrl preset. A restart (CTRL bit 4) or a reset clears cal_fail and starts a new search. When lock is lost after it was asserted and auto_recal is set, a new search starts. With auto_recal clear the loop stays in TRACK and lock returns after 16 clean samples.

## 6. Reference watchdog

A two-bit Gray heartbeat clocked by clk is sampled in the fb_count domain. When it has not moved for 8 fb_count periods, ref_stopped gates lock and cp_en low at the outputs without clk, so vctrl is held on C1 and no lock is shown while the reference is stopped. When clk returns, the sequencer sees ref_stopped through two flip-flops, drops lock and the pump in its own registers and acknowledges, and only then is ref_stopped released. The logic then passes through REF_LOST to a new search, which does not count as a repeat, so cal_fail is not raised. A stop before SEARCH_START or in FAILED is acknowledged without a new search.

## 7. Registers

The registers are listed below. Unmapped addresses read 0 and ignore writes.

| Address | Name | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | read/write | 1 | enable |
| | | 1 | read/write | 1 | auto_recal |
| | | 2 | read/write | 0 | Manual band: the search is skipped and BAND is used |
| | | 3 | read/write | 0 | Manual trim: TRIM is used instead of the table |
| | | 4 | write | 0 | restart, a pulse on writing 1, reads 0 |
| 0x01 | BAND | 2:0 | read/write | 0 | Manual band |
| 0x02 | TRIM | 2:0 | read/write | 4 | Manual trim |
| 0x04 | STATUS | 15 | read | 0 | lock |
| | | 14 | read | 0 | cal_fail |
| | | 13 | read | 0 | Repeated search in progress |
| | | 11:8 | read | 0 | State code (section 3) |
| | | 6:4 | read | 0 | trim output |
| | | 2:0 | read | 0 | band output |
| 0x05 | COUNT | 8:0 | read | 0 | Last decision count |
| 0x08 + B | TRIM_TABLE | 2:0 | read/write | TRIM_DEFAULT_B | Pump trim of band B = 0 to 7 |

Clearing enable turns every enable off, and setting it again runs the whole sequence from BIAS_FAST. A restart is accepted from SEARCH_START onwards. The trim output follows the table entry of the current band, so a table write takes effect at once.

## 8. SPI frame

The port works in SPI mode 0 with sclk up to 4 MHz. A frame is 24 sclk cycles with spi_csn low, most significant bit first.

| Bits | Content |
|---|---|
| 23 | 1 for a read, 0 for a write |
| 22:16 | Address |
| 15:0 | Data, driven by the master on a write and on spi_miso on a read |

A write takes effect after the 24th rising edge. On a read, the register is sampled after the 8th rising edge and each data bit leaves on the falling edge before the edge at which the master samples it. spi_miso is low outside a read. spi_csn must fall at least half an sclk period before the first rising edge and stay high for at least 100 ns between frames, so that the synchronisers see it.

## 9. Verification

The table lists what was run on this version.

| Run | Result |
|---|---|
| `verilator --lint-only -Wall -Irtl rtl/pll_ctrl.sv` | Clean, no waivers |
| `iverilog -g2012 -Wall -I rtl` | Clean |
| `yosys -p 'read_slang rtl/pll_ctrl.sv; synth -top pll_ctrl; stat'` | 1046 generic cells, 248 of them flip-flops, no latches |
| `make logic-reset` (Icarus) | reset_unknowns = 0 |
| `python3 flow/run_flow.py` (the flow bench) | Stock OpenROAD flow on sky130hd, clk at 15.6 ns and fb_count at 13.9 ns, slow and fast corners with a 5% derate: 0 routing violations, setup slack 1.11 ns (slow), hold slack 0.20 ns (fast), 1478 cells (taps included), 13,673 um2 of cells in a die of 29,964 um2 |

The flow figures come from `signoff sim signoff/limtank.toml flow` at commit b3b752f. The flow's own `make lvs` fails as installed, so it is not run. clk is constrained for a 128.1 MHz reference and fb_count for a 4.6 GHz oscillator, the top of the band search. The SPI pins, outside and rst_n pass synchronisers, so each is bounded by a maximum delay and has no hold check, and each crossing between clk and fb_count is bounded to 10 ns, under one fb_count period.

The reset test checks the 14 output bits at every clk cycle for 64 cycles after reset, with every input driven and fb_count running. With the reset of a single register removed in a copy (the search code, or spi_miso), it reported 196 and 3 unknown bits. The search, lock, time-out, watchdog, auto_recal, manual and register paths were exercised in Icarus and Verilator with a behavioural oscillator of 85 MHz bands at references of 121.9 to 128.1 MHz. That testbench is not kept, and the loop with the real-number model is judged by the logic bench.

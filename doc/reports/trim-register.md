# The trim register and the power-up sequencer

## 1. Design

The block's five trim pins T0..T4 are driven by a serial trim register, rtl/trim_reg.v. Bits
shift in MSB first on the rising clock while SEN is high, and a clock with LD high moves the
shift register to T0..T4. The shift register's MSB leaves on SDO, so registers can be chained
and a code read back. Power-on reset sets both the shift register and the outputs to code 16.

| port | direction | function |
|---|---|---|
| clk | in | shift and latch clock |
| rst_n | in | asynchronous reset to code 16, active low |
| sen | in | shift enable: sdi enters at bit 0, the code moves towards bit 4 |
| sdi | in | serial data, MSB first |
| ld | in | latch the shift register onto t |
| sdo | out | bit 4 of the shift register |
| t[4:0] | out | T4..T0 of midvbe_bgr |

The sequencer, rtl/pwr_seq.v, holds the trim register and brings the block up. Power-on reset
is asserted at once and released through two flops on the clock. With EN high the sequencer
lowers PD, waits STARTUP_CYCLES clocks, shifts the code input into the register and latches
it, waits SETTLE_CYCLES clocks and raises READY. EN low raises PD and clears READY at the next
clock, and EN high again runs the whole sequence. The host's serial port (host_sen, host_sdi,
host_ld) reaches the register only while READY is high, so a load during start-up can neither
be overwritten by the sequencer's own load nor half-shift it. EN is taken to come from the
clock's domain.

| parameter | default | basis |
|---|---|---|
| STARTUP_CYCLES | 512 | at 1 MHz, over ten times the startup bench's largest t99, 47.1 us (ss_cold_2v4, the slowest corner; the report "The regulating loop on the schematic", section 7) |
| SETTLE_CYCLES | 8 | VREF steps, and glitches by tens of millivolts, while the tap switches change over; read at the latching edge it was 5.4 % low at tt |

Counted in rising clock edges, PD falls on the third edge after power-on reset is released, the
code reaches T0..T4 max(STARTUP_CYCLES, 1) + 6 edges later, and READY rises
max(SETTLE_CYCLES, 1) edges after that: 526 edges after PD with the defaults.

## 2. Tests

`make rtl-test` runs the Icarus testbenches of rtl/tb/ (Icarus Verilog 13, `iverilog -g2012
-Wall`), and `make test` runs it before pytest. trim_reg_tb makes 103 checks: the reset value,
all 32 codes shifted in, latched and read back on t, t held while bits shift, the previous code
read back on SDO while the next shifts in, and SEN with LD in one cycle. pwr_seq_tb makes 252
checks in three sequencers, (STARTUP_CYCLES, SETTLE_CYCLES) = (20, 3), (0, 0) and the defaults:
the exact edge counts above, the order of PD, the code and READY, EN low and a re-run, the code
input changing about the end of the wait, host loads during the wait, the load and the settling
(ignored) and after READY (accepted), power-on reset in every state, and a reset released a
fraction of a cycle before a clock edge.

Both testbenches were run against edited copies of the RTL: the bits reversed onto t, the wait
one cycle long or short, one synchronizer flop removed, the settling one cycle short, and the
host port open during the settling. Each copy gave FAIL lines.

## 3. The trim through the register

`make rtl` builds build/rtl/trim_reg.so and build/rtl/pwr_seq.so with ngspice's vlnggen script
(Verilator 5.046). The trim bench (benches/trim.spice) loads codes 0 to 31 in turn through
trim_reg.so under d_cosim, at the corner's supply and temperature, with the register's outputs
driven onto T0..T4 at v(vdd) levels. Each code has a 20 us slot: six 1 MHz clocks shift the
code in and latch it, VREF and the selected tap are read 7.5 us later, and again at the end of
the slot with 20 nA drawn from VREF. The path's on-resistance is the change in tap-to-VREF
voltage over 20 nA. benches/trim.py reports the smallest of the 31 steps in units of the mean
step (VREF(31) - VREF(0)) / 31, that mean step, the range as a share of VREF at code 16, and
the on-resistance of every code's path. It refuses a run whose pins did not carry 32 different
codes, because ngspice only notes a d_cosim library that it cannot open and runs on with the
outputs low.

Run: `signoff sim signoff/bandgap.toml powerup trim --schematic` on the tree of commit 72732aa,
2026-12-25, midvbe_bgr's schematic.

| corner | step_min_lsb (limit 0.5) | LSB (mV) | range (% of VREF at code 16) | worst path (kohm, code) | path at code 0 (kohm) |
|---|---|---|---|---|---|
| tt | 0.9997 | 4.313 | 10.89 | 50.2 (31) | 46.6 |
| ss_cold_2v4 | 0.9997 | 3.362 | 8.50 | 1876.7 (31) | 456.6 |
| ff_hot_5v0 | 0.9995 | 5.711 | 14.52 | 33.1 (21) | 32.5 |
| sf_hot_2v4 | 0.9983 | 5.708 | 14.53 | 114.7 (4) | 114.0 |
| fs_cold_5v0 | 0.9991 | 3.364 | 8.50 | 24.0 (31) | 23.6 |

Every step is within 0.2 % of the mean step. The LSB follows the PTAT voltage across R2', and
with it the temperature, so it reads 3.36 mV at -40 C and 5.71 mV at 125 C. At ss_cold_2v4 the
switch paths weaken towards the top of the string, as the design review's DR-9 expected, from
457 kohm at code 0 to 1.88 Mohm at code 31, but the steps are unchanged because the tap
selection carries no DC current. VREF is then a high-impedance output: 10 nA drawn from it at
code 31 moves it by about 19 mV. No row holds the output's resistance, and the review table
lists it (D-5).

Fault trim_bits_reversed (tests/faults/trim_bits_reversed.patch, the register's bits reversed
onto T0..T4, the model rebuilt) must fail trim_monotonic. It is caught at every corner with -29.0 LSB, the step from code
15 to code 16, whose reversed codes are 30 and 1 (`signoff run signoff/bandgap.toml` on the
tree of commit 72732aa).

## 4. Power-up

The powerup bench (benches/powerup.spice) ramps VDD from 0 V to the corner's supply in 10 us
with pwr_seq.so in power-on reset, releases the reset at 12 us with EN high and the code input
at design/trim_target.spice's target code, and runs a 1 MHz clock. PD and T0..T4 follow the
sequencer at v(vdd) levels. VREF is read when READY rises, and the settled value is an op with
PD low and the target code on the pins. benches/powerup.py refuses a run in which PD does not
fall before READY, the pins do not carry the target code at READY, or the settled op does not
regulate.

| corner | vref_at_ready_err_pct (limit 1 %) | READY after the ramp (us) | VREF settled (V) |
|---|---|---|---|
| tt | 0.0001 | 530.62 | 1.2361 |
| ss_cold_2v4 | 0.0001 | 530.62 | 1.2333 |
| ff_hot_5v0 | 0.0004 | 530.62 | 1.2308 |
| sf_hot_2v4 | 0.0000 | 530.62 | 1.2290 |
| fs_cold_5v0 | 0.0004 | 530.62 | 1.2341 |

With a budget of 256 cycles, READY rose at 274.62 us and VREF read 1.75 % low at fs_cold_5v0 and
0.59 % at ss_cold_2v4 (run of the same bench before the budget was raised). A probe of fs_cold_5v0
carried on to 700 us put VREF within 1 % of its settled value from 329 us after the start of the
ramp, 315 us after PD fell, and within 0.5 % from 365 us. The startup bench read 199 us at that
corner with cases of 200 us, against a VREF that had not settled; its cases were lengthened to
500 us and then read 313.0 us there for case b and 362.7 us for case a (review table, D-3).

The READY time is the budget, not the block's start-up. tests/test_trim_bench.py runs both decks on
an ideal block through the built models: the trim deck reads every step as one LSB and a 50 kohm
path as 50.0 kohm, and the powerup deck reads READY at 530.60 us and an error of exp(-526 / 100) =
0.52 % for a VREF that rises with a 100 us time constant from PD's fall, both worked out by hand
from the edge counts of section 1.

## 5. Crossings

Run: `signoff sim signoff/crossings.toml trim powerup --schematic` on the tree of commit
9711d3c, 2026-12-25, at the corners that the specification's ranges allow beyond the locked
ones (report "The regulating loop on the schematic", section 5).

| corner | step_min_lsb | LSB (mV) | worst switch path (kohm, code) | vref_at_ready_err_pct |
|---|---|---|---|---|
| ss_cold_5v0 | 0.9994 | 3.363 | 24.95 (30) | 0.0026 |
| ff_hot_2v4 | 0.9990 | 5.713 | 87.3 (0) | 0.0000 |
| ff_hot_5v0_rhigh | 0.9987 | 5.713 | 33.1 (22) | 0.0010 |
| ss_cold_2v4_rlow | 0.9997 | 3.353 | 1895.3 (31) | 0.0001 |

Both rows hold at every crossing. The switch paths are weakest at ss_cold_2v4 with low
resistors, 1.90 Mohm at code 31, as at the locked corner ss_cold_2v4 (D-5).

# tulsyn control logic

`tulsyn_ctrl` is the SoC-side controller of the macro. It drives the macro's `en`, `test_en` and `band[2:0]` pins from registers, counts the macro's `div_out` over a window of reference cycles, and asserts `lock` once the count has matched the reference for four windows in a row. Everything except the edge counter runs on `ref_clk` (25 MHz). The counter runs on `div_out` and crosses into `ref_clk` in Gray code.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | 25 MHz reference, the controller's clock |
| rst_n | in | asynchronous reset, active low |
| reg_addr[1:0] | in | register address |
| reg_wdata[15:0] | in | write data |
| reg_write | in | writes `reg_wdata` to `reg_addr` at the rising edge of `ref_clk` |
| reg_rdata[15:0] | out | read data of `reg_addr`, combinational |
| div_out | in | the macro's divided clock, asynchronous to `ref_clk` |
| en, test_en, band[2:0] | out | to the macro's pins of the same names |
| lock | out | the loop is locked |

You write a register by holding `reg_addr` and `reg_wdata` with `reg_write` high across one rising edge of `ref_clk`. Read data follows `reg_addr` without a clock, so you can sample it at the next rising edge.

## Registers

| Address | Register | Field | Bits | Reset | Access |
|---|---|---|---|---|---|
| 0 | CONTROL | EN | 0 | 0 | read/write |
| 0 | CONTROL | TEST_EN | 1 | 0 | read/write |
| 1 | BAND | BAND | 2:0 | 0 | read/write |
| 2 | COUNTER | WINDOW | 3:0 | 10 | read/write |
| 2 | COUNTER | TOLERANCE | 7:4 | 1 | read/write |
| 3 | STATUS | COUNT | 12:0 | 0 | read only |
| 3 | STATUS | COUNT_VALID | 14 | 0 | read only |
| 3 | STATUS | LOCK | 15 | 0 | read only |

Unlisted bits read as 0 and ignore writes. BAND 0 is the lowest frequency. The window is 2^WINDOW reference cycles, and a written WINDOW below 5 or above 12 is stored as 5 or 12.

## Frequency counter

A 13-bit binary counter advances on every rising edge of `div_out`, and a register beside it holds the same count in Gray code. Two flip-flops on `ref_clk` bring the Gray count across, and it is converted back to binary there. Because exactly one bit changes per edge, a first stage that samples a changing bit resolves to the old or the new count, so an edge is counted in one window or the next and never lost.

At the end of each window the controller subtracts the count at the window's start from the present one and stores the difference as COUNT, modulo 8192. The VCO frequency is then 40 x COUNT x 25 MHz / 2^WINDOW, with a resolution of one count (about 1 MHz at the reset window of 1024 cycles). An edge reaches the subtraction two to three reference cycles after it occurs, and that delay is the same at both ends of a window, so it shifts the window without changing its length.

A write to CONTROL, BAND or COUNTER restarts the window and clears COUNT_VALID. COUNT_VALID is set exactly 2^WINDOW reference cycles after the clock edge that took the write, when COUNT holds the first full window, and a new reading follows every 2^WINDOW cycles. The first two reference cycles of that window can still count edges from before the write.

## Lock detector

A window is in tolerance when COUNT lies within TOLERANCE of 2^WINDOW, the count that a locked loop gives, while EN = 1 and TEST_EN = 0. `lock` is asserted at the end of the fourth window in tolerance in a row. It is deasserted at the end of any window out of tolerance, and at the clock edge of any write to CONTROL, BAND or COUNTER. After such a write the earliest lock is four windows later (164 us at the reset window). At the reset values the tolerance is 1 count in 1024, about 980 ppm.

## Reset

`rst_n` clears every register at once. Its release is synchronised by two flip-flops in each clock domain. The `div_out` domain therefore stays in reset until two edges of `div_out` arrive, which is what happens while EN = 0 and the macro holds its dividers. After reset `en`, `test_en`, `band` and `lock` are 0 and every register holds its reset value.

## Implementation

The logic goes through the stock OpenROAD flow for sky130hd (`flow/config.mk`, `flow/constraint.sdc`). Both `ref_clk` and `div_out` are constrained at 40 ns as asynchronous clock groups, so the path into the Gray synchroniser's first stage is not timed. The register interface and the macro pins get input and output delays of 8 ns against `ref_clk`, `rst_n` is a false path, and a derate of 0.95 early and 1.05 late applies to both corners. The slow corner is the ss library at 100 C and 1.60 V and the fast corner is the ff library at -40 C and 1.95 V, which enclose the macro's supply and temperature range. About 600 cells are placed besides fill and taps, 110 of them flip-flops.

## Benches

| Bench | Tool | Figure |
|---|---|---|
| `benches/logic.py` | Verilator, `rtl/tb/tulsyn_ctrl_tb.sv` around the loop model with the typical parameters | failures |
| `benches/logic_reset.py` | Icarus, `rtl/tb/tulsyn_ctrl_reset_tb.sv` | unknown_outputs |
| `benches/flow.py` | OpenROAD flow, then OpenSTA on the routed design one corner at a time | slack_slow_ns, slack_fast_ns, violations |

The logic testbench checks the outputs and registers after reset, COUNT and the time at which COUNT_VALID rises in test mode at 0.9 V in every band (window 2^7), lock in the band nearest 1 GHz (window 2^8), its loss when BAND or CONTROL is written, its return in a neighbouring band that reaches 1 GHz between 0.5 and 1.2 V, and its absence in a band that cannot reach 1 GHz. The reset test holds one copy of the controller with `div_out` toggling and one with `div_out` still, and counts unknown output bits at every address shortly after reset and again after the first window.

Each bench works in `$SIGNOFF_DIR`, which must be set when you run one by hand:

```
SIGNOFF_DIR=build/logic build/venv/bin/python benches/logic.py
```

# FIFO retimer

The retimer (petrel_retimer) moves 16-bit words from the receiver's strobe-derived word clock to its local word clock and delivers each word exactly n word cycles after the transmitter launched it, for any phase of the local clock within two word cycles of the transmitter's. It follows the FIFO synchroniser of "An On-Chip Delay- and Skew-Insensitive Multi-Cycle Communication Scheme" (Caputa and Svensson), in the passages on the dual-port FIFO synchroniser and on the progress of its in-pointer and out-pointer (Figure 24.5.2). The FIFO holds 8 slots, one frame. Each slot stores a word and a toggle flag that is inverted by every write to that slot.

The write side runs on wclk. Its write counter is cleared to 0 by reset or wake and advances on every write. The read side runs on rclk. Its read pointer is the local frame count minus n, which is -n mod 8 at reset. At every rclk edge the read register captures the slot at the read pointer and compares the slot's flag with the flag it saw on its previous visit to that slot. The word is marked valid when the two differ, so a slot that was not written since the last visit gives no word, and no word is delivered twice.

The logic is synthesisable SystemVerilog with no latches. petrel_rx instantiates it with its write side on clk_1g5 and its read side on the local word clock. Every register has an asynchronous clear, and rdata and rvalid are 0 from reset on.

## Ports

| port | direction | width | domain | function |
|---|---|---|---|---|
| rst_n | in | 1 | asynchronous | asynchronous reset, active low, applied while no clock runs |
| n | in | 3 | read | latency in word cycles, 5 to 7, taken at the first rclk edge after reset and held until the next reset |
| wake | in | 1 | asynchronous | re-enumeration of the write side, asserted while wclk is stopped |
| wclk | in | 1 | write | write clock, the word clock divided from the delayed strobe or a clock at twice its rate |
| wtick | in | 1 | write | marks the wclk edges that are write edges; tied high when wclk is the word clock |
| wdata | in | WIDTH | write | word from the deserialiser |
| wstop | in | 1 | write | halts writing at the next frame boundary (write counter at 0) until the next reset or wake |
| rclk | in | 1 | read | the receiver's local word clock |
| rdata | out | WIDTH | read | word captured at the last rclk edge |
| rvalid | out | 1 | read | rdata is a new word |

| parameter | default | function |
|---|---|---|
| WIDTH | 16 | slot width; petrel_rx uses 31, the bits of a word at any slip |
| FILL_EDGES | 8 | write edges after reset or wake that write nothing; petrel_rx uses 9 |

## Operation

Reset is applied and released while every clock is stopped. The transmitter, the write side and the read side then count the edges of one mesochronous word clock from 0, each where that clock arrives. The word launched at transmitter edge c is written at write edge c, a path latency d after its launch, and captured by the read register at receiver edge c + n. It appears on rdata with rvalid high during the cycle after that edge. A skew s (in word cycles) places receiver edge c at s word cycles after transmitter edge c, with a positive skew for a late receiver clock.

The write clock starts with the first strobe edge of a burst, a whole fill frame before the first data word. The write side therefore counts FILL_EDGES write edges after reset or wake and writes from the next one on, which is the edge that stores the first data word. That word lands in slot 0, and word k in slot k mod 8. FILL_EDGES is the number of write edges from the moment rx_div4 leaves its cleared state to the edge that stores the first data word. It includes the fill frame and the deserialiser's pipeline. In petrel_rx wclk is clk_1g5, every second edge of it is a write edge, and the first data word is written at the tenth, so FILL_EDGES is 9 (Logic, section Deserialiser and write edge). The testbench uses wclk at the word rate with wtick high and FILL_EDGES of 8, because its write clock stores the eight fill words at edges 0 to 7.

## Latency window

With the write at time c + d and the read at time c + n + s (in word cycles from transmitter edge c), the word must be written before it is read and must not be overwritten by the word launched at c + 8 before it is read:

d + u < n + s < d + 8 - h

Here u and h are the setup and hold windows of the slot registers, the read multiplexer and the read register, in word cycles. For n from 5 to 7 and every skew in [-2, +2] this gives 1 + h < d < 3 - u. The setup margin n + s - d is smallest at n = 5 and s = -2, and the hold margin d + 8 - n - s is smallest at n = 7 and s = +2. The architecture allows h = 0.15 word cycles, and with the specification's bound on serialiser, wire and deserialiser d lies in (1.15, 2.0]. The design target is d = 1.6.

At s = +2 and s = -2 the receiver clock is exactly two cycles late or early, so its edges fall on the transmitter's edge times, and the write edges lie d after them. A read edge can coincide with a write edge to the same slot only when d is a whole number of word cycles. At d = 1 the capture for n = 7 and s = +2 falls on the very edge that overwrites the slot, and at d = 3 the capture for n = 5 and s = -2 falls on the edge that writes it. The outcome there depends on clock-to-output, setup and hold, which is why both ends of the window are open. With d = 1.6 no read edge comes closer than 0.4 word cycle to any write edge. For n = 7 and s = +2 the word is captured 0.6 word cycle (800 ps) before its slot is overwritten, and for n = 5 and s = -2 it is captured 1.4 word cycles (1867 ps) after it was written. All six cases at s = +2 and s = -2 pass in the testbench.

The paths from the slot registers through the read multiplexer to the read register cross from wclk to rclk. Static timing must not treat them as same-clock paths. Their margins are those of the window above, at least 0.6 word cycle at d = 1.6, so a maximum delay of one word cycle on these paths is enough for any d up to 2.0.

## Idle and wake

Padding and flush words around idle must never be delivered as valid. The fill frame is kept out by FILL_EDGES. The flush frame is kept out by wstop. A burst always ends on a frame boundary, so wstop halts writing only at a write edge whose write counter is 0, and it may be raised any time in the last burst frame and held until wake. The write enable then falls before any flush word is written, and the slots keep their flags, so the read side finds no new word in them. The wire carries no mark of the last data word, so the idle controller of petrel_rx takes the idle request from the registers on the same enumerated word as the transmitter and raises wstop from its frame count (Logic, section Idle and wake). The testbench drives wstop together with the flush words at the write port.

On wake the idle controller asserts wake (div_rst in petrel_rx, three rclk cycles) while the strobe is stopped and releases it before the first strobe edge of the next burst. Idle lasts at least two frames, so both fit. Wake clears the write counter, the edge count and the stop, so the next burst again writes its first data word to slot 0. The read pointer needs no reload, because it is always the local frame count minus n and the local clock runs through idle. A burst starts on a frame boundary, so its first data word is read exactly n cycles after its launch. Wake must come from a register, because it clears the write side asynchronously.

## Verification

tb/retimer_tb.sv runs the retimer in Icarus Verilog with a transmitter word clock and a receiver word clock of 750 MHz (1333.3 ps) and a write clock that is the transmitter clock delayed by d. Each case resets with every clock stopped, then sends a burst of a fill frame, 64 numbered data words and a flush frame, stops the write clock for two frames, wakes, and sends a second burst of a fill frame, 16 data words and a flush frame. At every receiver cycle the bench checks that the read register holds the data word launched exactly n cycles earlier with rvalid high, or rvalid low when no data word was launched then. This catches a missing, repeated, early or late word and any fill or flush word delivered as valid. It also checks that the first data word of each burst is stored in slot 0, and it changes n after the first receiver edges to check that n is held from reset. The sweep covers n = 5, 6 and 7 and skews from -2 to +2 word cycles in steps of one eighth, 99 cases of 80 words each.

Three sensitivity cases break the design on purpose and pass only when the checks report errors. They are a write clock that overwrites a slot before it is read (d = 0.9, n = 7, s = +2), a read before the write (d = 3.1, n = 5, s = -2), and a copy of the retimer whose write enable rises one edge early (FILL_EDGES = 7, n = 6, s = 0), which is the fault of a write counter that counts from the first strobe edge.

### Hold side at d = 1.15

The RTL has no clock-to-output, setup or hold, so the sweep above only shows the window (1, 3) of the enumeration. The hold side at the shortest path latency is therefore checked in this bench with modelled flop timing. The logic bench runs its idle cases at d = 1.15 (Logic, section Verification), but its RTL has no flop timing either and would pass at any d above one word cycle, so it cannot judge the hold side.

The bench models the slot and read registers as flops whose output changes a clock-to-output time after their edge. A read edge captures an undefined word when the output of the slot it reads changes within the setup time before it or the hold time after it, and the bench counts each such read as an error of the case. A write to the slot read at c + n + s comes at c + d or c + d + 8, so the window of the previous section holds with

h = t_hold - t_co and u = t_setup + t_co

where t_co includes the read multiplexer. The bench takes t_co = 32 ps, the fastest clock-to-output of the ASAP7 DFFHQNx1 (RVT, FF), with the longest hold and setup of the same flop, 17 ps and 56 ps (RVT, SS), and the multiplexer at zero delay. This pairing gives the widest hold window the cells allow.

| case | t_hold, ps | h, word cycles | smallest margin, word cycles | expected |
|---|---|---|---|---|
| d = 1.15, n = 5 to 7, skews -2 to +2 in eighths (99 cases) | 17 | -0.011 | hold 0.161 (n = 7, s = +2), setup 1.784 (n = 5, s = -2) | all pass |
| d = 1.15, n = 7, s = +2 | 220 | 0.141 | hold 0.009 (12 ps) | pass |
| d = 1.15, n = 7, s = +2 | 250 | 0.164 | hold -0.014 (-18 ps) | hold errors |
| d = 1.15, n = 7, s = +15/8 | 250 | 0.164 | hold 0.111 | pass |

The hold margin is d + 8 - n - s - h and the setup margin n + s - d - u, both at the smallest n + s or the largest. The last three cases place h on either side of the 0.15 word cycle that n = 7 and s = +2 leave at d = 1.15, and show that the check fails at the skew that the arithmetic names and passes one eighth of a word cycle earlier. A hold window of exactly 0.15 word cycle, which the architecture allows, meets the edge of the window at d = 1.15 and has no defined outcome, so no case is run there.

`tb/run_retimer.sh` compiles and runs the bench and prints the counts. A command-line argument such as `+d=1.05` replaces d in the sweep, and leaves the hold-side cases at d = 1.15. The results below come from these runs of the RTL in Icarus Verilog 13, with no process corner involved.

| run | sweep cases | passed | failed | sensitivity cases detected |
|---|---|---|---|---|
| tb/run_retimer.sh (d = 1.6) | 99 | 99 | 0 | 3 of 3 |
| tb/run_retimer.sh +d=1.05 | 99 | 99 | 0 | 3 of 3 |
| tb/run_retimer.sh +d=2.95 | 99 | 99 | 0 | 3 of 3 |
| tb/run_retimer.sh +d=0.95 | 99 | 98 | 1 (n = 7, s = +2) | 3 of 3 |
| tb/run_retimer.sh +d=3.05 | 99 | 98 | 1 (n = 5, s = -2) | 3 of 3 |

The table's runs were made before wtick, the frame-boundary stop and the hold-side cases were added. After these changes only the first row was run again (run of 2026-12-21). Its sweep and sensitivity cases gave the same counts, and all 102 hold-side cases came out as expected above, 204 passed and 0 failed in all. petrel_rx's own use of the retimer, with its 31-bit slots on clk_1g5, is covered by the logic bench (Logic, section Verification).

The flop timing of the hold-side cases is taken from the cell library, not from the synthesised retimer, whose timing has not been run. Clock skew between the write and read domains is not modelled beyond s.

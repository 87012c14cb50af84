# Logic

The logic of each end is synthesisable SystemVerilog. petrel_tx serialises 16-bit words onto the transmitter's 8-bit data and strobe ports at 1.5 GHz and plans the bursts of strobe. petrel_rx deserialises the receiver's 8-bit demux words, retimes them to the local word clock through the FIFO retimer, trains the analog codes, checks PRBS7 and runs idle and wake. Both blocks carry the same small register block, petrel_regs. The retimer has a datasheet of its own, FIFO retimer. The two blocks are hardened apart, 4 mm from each other, and neither has a latch.

| module | block | function |
|---|---|---|
| petrel_tx | transmitter | word clock, 16:8 serialiser, strobe pattern, ready, PRBS7 and training-word source |
| petrel_rx | receiver | 8:16 deserialiser with slip, retimer, PRBS7 checker, duty decision synchroniser |
| petrel_retimer | receiver | 8-word FIFO retimer with write enable and frame-boundary stop |
| petrel_trainer | receiver | offset trim, three-pass deskew with the duty trim, wake step, word framing |
| petrel_idle | receiver | stop detection, divider clear, wake, stop for the write side |
| petrel_frames | both | frame counter and frame plan, where an idle request is taken |
| petrel_checker | receiver | self-synchronising PRBS7 check of each word |
| petrel_regs | both | register block on the word clock |

## Ports

| petrel_tx port | direction | width | clock | function |
|---|---|---|---|---|
| rst_n | in | 1 | asynchronous | reset, active low, applied with the clocks stopped |
| clk | in | 1 | | clk_1g5 of tx_lane |
| word_clk | out | 1 | clk | 750 MHz word clock, clk divided by two, rising on the edges that take a word |
| word | in | 16 | word_clk | word to send, bit 0 first on the wire |
| ready | out | 1 | word_clk | the word presented now is taken at the next rising edge of word_clk; changes half a word cycle before that edge |
| address, write, wdata | in | 4, 1, 16 | word_clk | register port |
| rdata | out | 16 | word_clk | register read data, for the address presented in the word cycle, from half a word cycle before the next rising edge of word_clk |
| d | out | 8 | clk | data half-word to tx_lane, d[0] first on the wire |
| s | out | 8 | clk | strobe half-word to tx_lane, 01010101 (s[0] = 1) in a burst, 0 in idle, with a burst's first and last half-words as under Transmitter |

| petrel_rx port | direction | width | clock | function |
|---|---|---|---|---|
| rst_n | in | 1 | asynchronous | reset, active low, applied with the clocks stopped |
| clk_1g5 | in | 1 | | rx_div4's clk_1g5, running only while the strobe toggles |
| q | in | 8 | clk_1g5 | demux word in wire order, q[0] the earliest decision (slicer a) |
| div_rst | out | 1 | clk | clear of rx_div4 and the demux, high under reset and for three cycles after a stop |
| clk | in | 1 | | the receiver's local 750 MHz word clock |
| n | in | 3 | clk | latency in word cycles, 5 to 7, taken at the first edge of clk after reset |
| dec | in | 1 | asynchronous | duty detector decision, synchronised by two flip-flops |
| trim_a, trim_b | out | 6 | clk | slicer trim codes, two's complement |
| cal | out | 1 | clk | calibration changeover of both slicers |
| dly | out | 6 | clk | strobe delay code |
| duty | out | 6 | clk | strobe duty code, 32 the middle |
| chop | out | 1 | clk | duty detector chop |
| word | out | 16 | clk | received word, valid during the cycle after the edge that read it |
| valid | out | 1 | clk | word is a new data word |
| address, write, wdata | in | 4, 1, 16 | clk | register port |
| rdata | out | 16 | clk | register read data |

## Registers

Both ends have the same map. A write takes effect at the rising edge of the word clock that samples it. A read returns the register selected by address without a clock at the receiver, and from the clk edge between words at the transmitter. Fields that an end does not use read as zero there.

| address | name | bits | access | function |
|---|---|---|---|---|
| 0 | CONTROL | 1:0 | read, write | pattern: 0 data, 1 PRBS7, 2 training word, 3 idle (the idle request); 3 at reset |
| 1 | TRAIN | 0 | write 1 | start training (receiver) |
| 1 | TRAIN | 0, 1, 6:4 | read | busy, done, step (table below) |
| 2 | FAILURES | 5:0 | read | trim a, trim b, deskew, duty, wake, framing, from bit 0; cleared by a start |
| 3 | TRIM | 5:0, 13:8 | read, write | trim_a, trim_b; a write overrides the trained codes |
| 4 | DELAY | 5:0, 13:8 | read, write | dly, duty; a write sets the codes that both walk to, overriding the trained codes |
| 5 | SLIP | 3:0 | read, write | deserialiser slip; a write overrides the trained slip |
| 6 | ERRORS | 15:0 | read, write | PRBS7 bit errors counted while the pattern is PRBS7 and training is not running; a write clears |
| 7 | STATUS | 2:0, 4, 5 | read | n held by the receiver, ready of the transmitter, strobe stopped |

Overrides are meant for a link that is not training. A write to TRIM or SLIP takes effect at once. A write to DELAY sets the targets of dly and duty, and each code then walks to its target one code a word cycle, as the trainer's codes do, so a change of k codes is complete k word cycles after the write. A read of DELAY returns the codes in force and shows the walk. The walk is there because a jump of many codes downward drops strobe edges on every lane clock, and each lost pulse moves rx_div4's phase by two bits until the next wake (design review, F7).

## Transmitter

petrel_tx runs every register on clk. The word clock is a flip-flop that toggles on each edge, and the word-rate registers are enabled on the edges where it rises. At such an edge the word from the selected source is taken, its low byte goes to d and its high byte follows at the next edge of clk, so bit 0 leads on the wire. tx_lane takes each half-word at the next falling edge of clk.

word_clk reaches the system through the divide register, later than clk reaches the registers of petrel_tx, so ready and rdata are registers that change on the clk edges between words. The system reads them at the next rising edge of word_clk, half a word cycle after they change, and sees the values that the word edge before set up.

The frame counter and the frame plan are in petrel_frames, of which petrel_tx and petrel_idle each carry one. It counts words from reset, eight words a frame. Each frame is one of four kinds, decided at the last word of the frame before it.

| frame | strobe | data | next frame |
|---|---|---|---|
| quiet | zeros | zeros | fill, after at least two quiet frames and with no idle request |
| fill | 01010101 | zeros | burst, or flush when an idle request was taken in it |
| burst | 01010101 | the selected pattern | burst, or flush when an idle request was taken in it |
| flush | 01010101 | zeros | quiet |

The strobe runs two bits ahead of the data. A burst of strobe begins in the last two bits of the half-word before the fill frame (s = 01000000) and ends two bits before the end of the flush frame (s = 00010101 in its last half-word), so it keeps whole edge pairs and stops low. Each strobe edge then samples the data bit two places later than it would with the strobe aligned to the frame, and the write tick of the receiver, counted in strobe edges, comes two UI sooner after the word's launch.

An idle request is taken on the word at frame position 4 of a fill or burst frame, and the flush frame follows at the next frame boundary. The words up to that boundary are still taken and sent, so ready stays high up to the flush frame and every word taken is delivered. The source keeps the last pattern other than idle while the request waits. ready is high for the words of burst frames when the pattern is data, and low from the flush frame until the first burst frame after the wake. Reset leaves the pattern at idle with both wires low, so the link starts when the system writes a pattern.

PRBS7 is x^7 + x^6 + 1 from the all-ones seed, as petrel.measure.prbs7, sixteen bits a word and advanced only on PRBS7 words. The training word is 0x0F35, whose 16 rotations are all different.

## Receiver

### Deserialiser and write edge

The demux word arrives at every rising edge of clk_1g5. The deserialiser keeps the last three demux words, and every second edge of clk_1g5 is a write edge of the retimer. A FIFO slot takes 31 bits at once, the newest demux word straight from q and the 23 newer bits of the three before it, which hold the 16-bit word at any slip from 0 to 15. There is no register between q and the slot, so the word is written at the same edge of clk_1g5 that captures its last demux word. The slip picks the word out of the 31 bits on the read side, on the local clock, where the trainer sets it.

After div_rst falls, word k of a burst (k = 0 for the first fill word) is written at the (2k + 3)-th rising edge of clk_1g5, which comes with strobe edge 16k + 21. Its bits sit at strobe edges 16k + 1 - slip to 16k + 16 - slip, so the write edge does not depend on the slip, and no register stage sits between a demux word and the FIFO. A demux word reaches the logic five strobe edges after its last bit, so this is the earliest write edge at which the word is complete for every slip from 0 up. The slip is the number of bits by which the trained strobe delay puts the sampled bit after the strobe edge's own bit, less the two bits by which the strobe leads the data. It is 1, 2 and 0 at the typical, slow and fast corners. The count therefore holds for strobe delays that place the sampling 2 to 17 bits after the edge's own bit. In the fast parameter set with the delay bench's line (121 ps at code 0, 2.5 ps a code), codes 0 to 13 sample one bit after, which the trainer never chooses, because that eye touches code 0, but which a DELAY override must avoid. The retimer counts 9 write edges from div_rst and writes from the 10th on, which stores the first word of the first burst frame (k = 8) in slot 0. The path latency d of the retimer's datasheet is measured to this edge.

The demux holds its word for about 583 ps, and at typical the rising edge of clk_1g5 comes about 206 ps after the last change. The paths from q into the slot registers are one multiplexer deep for that reason.

### Idle and wake

A counter bit of the clk_1g5 side toggles every two words while the strobe runs. petrel_idle synchronises it to the local clock. Five local cycles with no toggle mean the strobe has stopped, and div_rst is then high for three cycles. It clears rx_div4, the demux, the deserialiser and the retimer's write side (write counter, fill count and stop) while clk_1g5 is stopped. The trained codes and the slip are kept. The read side needs no reload, because its pointer is always the local frame count minus n and the local clock runs through idle. The stop is seen 5 to 8 word cycles after the last strobe edge, so the clear ends within 11 word cycles, inside the two quiet frames (16 word cycles) that the transmitter keeps. The first toggle after the clear marks the wake.

The receiver must stop writing at the first flush word, which the wire does not mark. The system therefore writes the idle request to both ends in the same enumerated word cycle, the transmitter on its word clock and the receiver on its local clock. petrel_idle runs its own petrel_frames on the local word count, so it follows the transmitter's frame kinds word for word. It begins a stop only on the word where petrel_tx takes the request, at frame position 4 of a fill or burst frame, and ignores a request in a quiet or flush frame as petrel_tx does. Once begun, the stop is held for two whole frames (16 word cycles) whatever the request does. It passes through two flip-flops of clk_1g5 to the retimer's stop input, which halts writing at the next frame boundary it writes. The stop reaches the write side between 3 and 2.5 word cycles before the boundary in local time. The last burst word is written no later than 4 word cycles before it (d up to 2 and a skew of +2), and the first flush word no earlier than 0.85 word cycles before it (d at least 1.15 and a skew of -2), so exactly the flush frame is kept out. The first flush word is written at most 8 word cycles after the take, well inside the hold, and the stop ends 12 word cycles before the earliest next fill frame. A new pattern written to both ends ends the request, but not a stop already begun.

A stop that follows the request ends too early when the request is dropped a few word cycles after the take. The write side then writes the flush frame, and seven flush words are delivered as data (design review, F1). A held stop that began wherever the request met position 4 would instead hold through the quiet frames into the next burst and halt its first data write (design review, Q4). Hence the stop begins only where the transmitter's plan takes the request.

## Training

The system writes the PRBS7 pattern to both ends, waits for the burst to start and writes TRAIN. The trainer then runs the steps below in order. Each step has a time-out in word cycles, counted from its start. A time-out sets that step's failure bit and training goes on with the codes it has. The step number is readable in TRAIN.

| step | name | what it does | time-out, word cycles |
|---|---|---|---|
| 1 | offset trim | cal high, slip 0. Both slicers at once: the code moves one step, 12 word cycles pass, and the majority of the slicer's 8 bits in the next word is taken. The search goes up from a majority of ones and down from a majority of zeros and stops at the first code where the majority changes. An end code with no change sets the slicer's failure bit and keeps that code. | 1024 |
| 2 | deskew, first pass | cal low, duty as it is (32 after reset). The delay code walks to 0 and then steps from 0 to 63, with 12 word cycles to settle and 8 words (128 bits) of PRBS7 check at each code. The trainer keeps a pass bit for each code and the length of the longest error-free run that touches neither code 0 nor code 63. After code 63 it scans the 64 bits again, one code a word cycle, and chooses the centre of the first such run that is at least three quarters as long as the longest (4 length >= 3 longest), the lower one for an even run. With no such run the deskew failure bit is set and the code before the sweep is kept. The code then walks to the choice. | 2048 |
| 3 | duty trim | At the chosen delay code the duty code is searched by the same sign-change rule on dec, with chop low and then with chop high (on dec XOR chop), 16 word cycles a step for the detector and its synchroniser. A high decision moves the code down. Each search ends one code past its sign change, so its threshold is taken half a code back (2c - 1 in half codes after a walk up, 2c + 1 after a walk down), and the duty code is set to the code nearest the mean of the two thresholds, (t0 + t1 + 2) / 4. An end code with no change sets the duty failure bit. | 2048 |
| 4 | deskew, second pass | as step 2, at the trimmed duty code | 2048 |
| 5 | wake | The trainer waits for the strobe to stop and start again. The system writes idle to both ends, waits for the flush and two quiet frames, and writes the training-word pattern to both ends. | 4096 |
| 6 | framing | From slip 0, two words after each slip are compared with the training word. Two matching words in a row end the step, and a mismatch adds one to the slip. No match at slip 15 sets the framing failure bit. | 512 |
| 7 | done | busy low, done high, codes held | |

Every trim, delay and duty code moves one step a word cycle at most during training. Outside training only a register write moves them, and a DELAY write walks its codes as the trainer does. The trainer never needs more than two consecutive words, so lost strobe pulses during the duty search only disturb the words of that step. They do move rx_div4 by two bits each, and the wake of step 5 restores the designed divider phase before framing, as every later wake does.

The slicer votes of a word and its PRBS7 error count are registered and used a word cycle after the word, so that the slip shifter and the counts take a word cycle apart from the trim update and the error accumulator. The settle waits and the measurement windows above count the words themselves.

A full training at the typical corner takes about 3300 word cycles (2.5 us) in the logic bench, most of it in the two sweeps.

## Timing exceptions

The constraints of both blocks are in flow/petrel_tx.sdc and flow/petrel_rx.sdc, and the routed blocks are described in the datasheet Logic layout.

| path | treatment |
|---|---|
| word, address, write, wdata of petrel_tx (word_clk) to clk registers | two clk periods, because they are taken at the next rising edge of word_clk |
| ready and rdata of petrel_tx (clk) to the system (word_clk) | hold checked a word cycle back, because they change only on the clk edges between words |
| d and s to tx_lane | 300 ps of the half period of clk before the falling edge at which m1 to m4 take them |
| q to the slot and history registers | input, valid for 300 ps around the capturing edge of clk_1g5 |
| strobe_clk registers to word_clk registers (slots, alive bit) | at most one strobe period, clock latency ignored; the retimer reads a slot n word cycles after its write |
| word_clk to strobe_clk (stop, div_rst) | false path: stop goes through two flip-flops, and div_rst clears only while clk_1g5 is stopped |
| rst_n, n | false path: reset is released with the clocks stopped, and n is held from reset |
| dec | false path into a two-flip-flop synchroniser |
| trim_a, trim_b, cal, dly, duty, chop, div_rst to the analog | false path: each code holds for at least a word cycle, and the trainer waits its settle time after a change |

## Verification

The logic bench (tb/logic_bench.py, cocotb 2.1 with Icarus Verilog 13) runs petrel_tx, petrel_rx and their register blocks against model.frontend and the model's parameter sets (tests/cases/model_*.json). The bench plays the clocks, rx_div4 and the demux at the level of strobe edges, and the system at both register ports. Each register port carries one access a word cycle. A write to both ends is booked for the first enumerated cycle, at least three cycles ahead, that both ports have free. Every other access is queued and takes the next free cycle of its port, and a read returns its data at the falling edge of its own cycle. Booking a cycle that is taken or already driven is a bench error that ends the run with a failed check, so two accesses in one cycle can never lose a write. The transmitter's half-words leave at its clk_1g5 edges, and each strobe edge reaches the receiver at a time set by the path latency d, moved by the delay code and, for the falling edges, by the spacing. d is the parameter set's latency_words at the middle delay code, or a value that a case gives at its own delay code. clk_1g5 of the receiver rises 1 ps after strobe edges 5, 13, 21 and so on after div_rst falls and stops with the strobe, and the 1 ps is part of d. The transmitter's logic runs one word cycle ahead of the launch of its half-words, so a strobe edge can be due sooner after its launch than the logic takes to give the half-word. The link model can therefore place d down to about 0.13 word cycle, and a strobe edge due before its half-word was given is a bench error. A lost pulse removes a rising and a falling edge. The decisions of each demux word come from the front end's pulse responses at the sampling instants of the codes in force, with both aggressors carrying the victim's bits delayed by 31 and 77 bits. A pytest test checks these decisions against frontend.slice.

| case | parameter set | checks |
|---|---|---|
| training at each corner | model_tt_25c, model_ss_125c, model_ff_m40c | no failure bit; each trim leaves at most one trim step of offset; duty within one code of the code where the spacing changes sign; delay code within one code of the centre of the window that the same rule takes from the bench's own PRBS7 check of each code; 64 data words after training delivered at exactly n |
| mismatch | logic_mismatch (offsets +12 and -9 mV, detector offset 2 ps) | as above, the chopped search cancelling the detector's offset |
| offset beyond the trim range | logic_offset (slicer a +70 mV) | trim a failure bit alone, trim a at -32, training completes |
| eye straddling code 0 | logic_straddle (the fast set with code 0 moved to an eye centre) | code 0 passes and the whole later eye is chosen |
| earliest eye shorter than a later one | logic_early_tt and logic_early_ss (the typical set with the strobe 40 ps later, the slow set with it 70 ps later) | as above, the model's second sweep has a longer window after its earliest interior one, and the delay code equals the one that model.training chooses |
| lost pulses | model_tt_25c, three pulses dropped during the duty search | training as above, then data, an idle request in mid-frame and a wake, every word delivered at exactly n |
| idle in mid-frame | model_tt_25c | data, idle request in mid-frame, wake, 100 more cycles: no fill, flush or stale word delivered, every word sent delivered at exactly n |
| latency | the codes trained at tt_25c, written as overrides | n = 5, 6, 7 and skews of -2 to +2 word cycles in eighths (99 cases), each with 20 data words, an idle request at a frame position that varies with the case, a wake and data to at least 80 word cycles past the wake |
| delay override during data | the codes trained at tt_25c, written as overrides | a DELAY write during data walks dly and duty down (dly 29 to 20 and duty 32 to 30 at tt_25c) and a second write walks them back; every word delivered at exactly n, and DELAY reads the targets after each walk |
| idle requests | the codes trained at tt_25c, written as overrides | requests held 1 to 20 word cycles from every frame position of a burst frame, the first quiet frame, the second quiet frame and the fill frame, each followed by a wake and data, at skews of -2 (n = 5) and +2 (n = 7) word cycles and d of 1.15 and 2.0 (four runs of 988 requests); no word lost and none delivered unsent, each request starts in the frame that it names, and every write edge lies within 0.001 word cycle of d after the launch of the word it stores |
| training across the skew range | model_tt_25c | skews of -2, -1.95, +0.55, +1.95 and +2 word cycles with n = 5, 6 and 7 (15 trainings), each as the training at each corner, then 40 data words, an idle request, a wake and 80 more words delivered at exactly n |

The skews of -1.95, +0.55 and +1.95 word cycles lie between the bench's eighths (-15.6, 4.4 and 15.6 eighths), so the local clock meets the transmitter's at phases that the latency cases never use. The trainings at +1.95 and +2 cover the range where a write and a status read of the earlier bench fell in the same cycle.

The delay override walks to the lowest pair of codes on a walk down of at least 6 codes whose every step passes the bench's own PRBS7 check with 3 codes to spare, because the bench's data words are random and not PRBS7. The link model does not drop the pulses that a jump of codes would drop, so a jump is caught by the count of code steps below, not by the words.

Each idle run is one link from reset. A request that starts in a quiet or fill frame needs an idle before it, so it follows a data-frame request that the transmitter takes. The 132 data-frame cases that are taken serve as these leaders in turn, so each of them runs three or four times, and the 28 that are not taken run alone. The bench places every request from a model of the frame plan (tb/logic_idle.py) and checks against the transmitter's own frame kinds that each request starts in the frame it names. A request owns the words launched from its first word up to the first word of the next request, so a write side left halted fails the next request too.

A data word counts as delivered only at local cycle c + n for the word taken at transmitter word edge c, once. failures counts the failed checks, latency_errors the latency cases with any word missing, repeated, early, late or extra, and wake_errors the words in error more than 64 word cycles after a wake. idle_cases counts the requests of the idle runs, idle_extra_words the words that those runs delivered and were never sent, idle_lost_words the words sent and not delivered, and code_jumps the word cycles in which dly or duty moved by more than one code, over every run of the bench. A request with a word lost or unsent, and any code jump, is a failed check. Every run that checks words also checks that the receiver's frame plan gives the transmitter's frame kind at every enumerated word. The bench also writes the typical corner's training trace (codes and PRBS7 errors against word cycles) as training_trace.csv in its run folder, and `python3 tb/logic_bench.py --plot doc/training_trace.png` draws it.

A pytest test (tests/test_logic_link.py) checks the register port. Two bookings of one cycle, and a booking of a cycle already driven, must fail. Writes queued around booked ones must all land in order, and a read asked for in the cycle that drives a booked write must leave the write at its own address and return its data a cycle later. The same file checks the bench's own measurements on inputs with known answers: code steps of two up and down, write edges against d with the word each write stores, the worst write edge on either side in either order, the two frame plans compared word by word, the frame plan model and the placement of the idle requests against it, the words of each request in either order, the override walk, and a strobe edge due before its half-word without the lead and ahead of it with the lead.

The hold side of the retimer window is also checked in the retimer bench with modelled flop timing (FIFO retimer, section Verification), because the RTL has no flop timing.

A pytest test (tests/test_trainer_window.py) runs petrel_trainer alone in Icarus, with 2 word cycles to settle and 2 words to check at each code, on 312 pass maps (12 chosen and 300 random with a fixed seed). After the first sweep of each map the delay code and the deskew failure bit must equal what model.training.choose_window gives, the code before the sweep with the bit set when no window qualifies.

The reset test (tb/reset_test.py) runs both blocks in Icarus, asserts reset with every clock stopped, reads every register address during and after reset, then runs all three clocks for 400 word cycles with q changing. It prints unknown_outputs, the number of the 15 output ports that are X or Z at any of its 432 samples.

tests/faults/fault_logic.patch passes the receiver's idle request straight to its write side, instead of beginning a stop where the frame plan takes the request and holding it for two frames.

petrel/train.py runs the same bench in a training-only mode for the lane bench: train(params, folder) resets both blocks, trains on that parameter set and returns the codes, the slip, the failure bits and the trace.

## Results

The figures below come from one run of the logic bench through `signoff sim` (logic bench, run of 2026-12-22 with the shared frame plan, the held stop and the walking DELAY write), one of `python3 tb/reset_test.py` and one of `bash tb/run_retimer.sh` (both 2026-12-22, same RTL), RTL in Icarus Verilog 13 against the model's front end (no transistors), with the strobe two bits ahead of the data. The parameter sets are tests/cases/model_*.json, written by the model bench at each corner from the transistor blocks on 2026-12-21, with the data's even and odd lone ones (d = 1.838, 1.889 and 1.781 word cycles in their latency_words), and tests/cases/logic_*.json derived from them by tb/logic_cases.py. The training trace plot was drawn from the same logic bench run's training_trace.csv.

| figure | value |
|---|---|
| checks, failed checks | 4720, 0 |
| latency cases not exactly n | 0 of 99 |
| words in error later than 64 word cycles after a wake | 0 |
| trainings across the skew range with a failure bit or a word in error | 0 of 15 |
| idle requests with a word lost or unsent | 0 of 3952 |
| words delivered unsent, words lost, in the idle runs | 0, 0 |
| write edges of the idle runs, word cycles after launch | 1.1500 at d = 1.15, 2.0000 at d = 2.0 |
| delay override, words delivered after the write | 54, none lost or unsent |
| word cycles with dly or duty moved by more than one code | 0 |
| CPU time of the logic bench | 170 s |
| unknown outputs during and after reset | 0 of 15, 432 samples |
| tb/run_retimer.sh, sweep, sensitivity and hold-side cases | 204 passed, 0 failed |

| case | trim_a | trim_b | dly | duty | slip | failure bits | word cycles |
|---|---|---|---|---|---|---|---|
| tt_25c | -1 | -1 | 29 | 32 | 1 | none | 3261 |
| ss_125c | -1 | -1 | 25 | 23 | 2 | none | 3416 |
| ff_m40c | -1 | -1 | 20 | 36 | 0 | none | 3306 |
| mismatch | -10 | 5 | 29 | 32 | 1 | none | 3531 |
| offset beyond the trim range | -32 | 5 | 29 | 32 | 1 | trim a | 3661 |
| straddle (fast set, code 0 in an eye) | -1 | -1 | 37 | 36 | 1 | none | 3321 |
| earliest eye, typical set with the steps below code 32 scaled by 1.25 (model: code 24) | -1 | -1 | 24 | 31 | 1 | none | 3266 |
| earliest eye, slow set unmoved (model: code 25) | -1 | -1 | 25 | 23 | 2 | none | 3416 |
| lost pulses | -1 | -1 | 29 | 32 | 1 | none | 3261 |
| idle | -1 | -1 | 29 | 32 | 1 | none | 3261 |

Every training across the skew range came out with the codes of the training at tt_25c (trims -1 and -1, delay code 29, duty code 32, slip 1) and no failure bit, and every word before and after its wake was delivered at exactly n.

| skew, word cycles | n = 5 | n = 6 | n = 7 |
|---|---|---|---|
| -2 | passed, 3256 | passed, 3261 | passed, 3261 |
| -1.95 | passed, 3256 | passed, 3261 | passed, 3261 |
| +0.55 | passed, 3256 | passed, 3261 | passed, 3261 |
| +1.95 | passed, 3256 | passed, 3261 | passed, 3261 |
| +2 | passed, 3256 | passed, 3261 | passed, 3261 |

The word cycles after each result are the training's length. The earlier bench, with a write and a read able to share a cycle, ended the trainings at skews from 15/8 word cycles up with the framing failure bit (design review, T8). With the ports serialised a queued write to the receiver lands one cycle after it is asked for, a cycle sooner than before, and the system's reads of TRAIN fall on other cycles.

Each of the four idle runs placed 988 requests over 31,384 word cycles.

| idle run | requests with a word lost or unsent | words lost | words unsent | write edge after launch, word cycles |
|---|---|---|---|---|
| skew -2, n = 5, d = 1.15 | 0 | 0 | 0 | 1.1500 |
| skew -2, n = 5, d = 2.0 | 0 | 0 | 0 | 2.0000 |
| skew +2, n = 7, d = 1.15 | 0 | 0 | 0 | 1.1500 |
| skew +2, n = 7, d = 2.0 | 0 | 0 | 0 | 2.0000 |

tests/faults/fault_logic.patch, applied to a copy of the tree and run through the logic bench on 2026-12-22, gave 1753 failed checks, 51 latency cases not exactly n, 1890 words delivered unsent and 9424 words lost in the idle runs.

The typical set no longer has a data phase at which its earliest interior eye is the shorter, so tb/logic_cases.py scales its delay steps below code 32 by 1.25 for the typical earliest-eye case, and the model's sweep then passes codes 14 to 34 and 37 to 61. The slow set has such eyes as committed (codes 16 to 34 and 37 to 56), and the trainer takes the earlier one in both cases, as the model does.

Generic synthesis with Yosys (`synth` after `read_slang rtl/*.sv`, no cell library, 2026-12-22) infers no latch. petrel_rx maps to about 2800 generic cells with 590 flip-flops (248 of them the FIFO slots) and petrel_tx to about 210 cells with 42 flip-flops. Neither block has been through the ASAP7 flow yet.

![training at the typical corner](training_trace.png)

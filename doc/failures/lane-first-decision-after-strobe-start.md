# A stale slicer decision in the first word after the strobe starts

In the lane bench at ss_125c of 2026-12-21 (sign-off run on a clean clone of 98e00f6, schematic, lane seed 1 with the per-fin sigma of 22.7 mV) one of the 128 compared bits was wrong: the second data bit, a 0, came out as 1. The eye at the slicer input was open (224.5 mV, 0.846 UI) and the wire stood at 0.2 mV against a reference of 120 mV at slicer b's first instant, so the slicer's input was not the cause. The wrong bit is the last bit of the first word that the receiver captured after the strobe started, and it holds the state that slicer b's output had before its first decision. The demux took it at its first capture, before that decision had reached its input.

The bench starts the strobe two bits ahead of the first data word, after two idle words, and compares from the first captured word. petrel_tx starts every burst with a fill frame of eight words, and the retimer writes only from the first data word after it, so in the product such a decision falls on a fill word and is discarded. The same bench at ss_125c with the earlier mismatch sigma (duty code 26 against 28 now) captured the first word after slicer b's first decision and had no error.

This is not fixed. The lane's bit error row stands in the pending list. The fix is a lane stimulus that starts each burst as petrel_tx does, with the fill frame ahead of the compared words, or a slicer output state that is set before the strobe starts.

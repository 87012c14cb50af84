# Idle stop released before the write side halted

petrel_idle took the receiver's idle request on the local word at frame position 4 and passed it to the write side as the stop, but cleared the stop as soon as the request fell. A request dropped a few word cycles after the word that took it released the stop before the write side reached the first flush word. The write side then wrote the flush frame, and petrel_rx delivered seven words of 0x0000 that were never sent (design review, F1). Holding the stop once set would not have been enough, because petrel_idle also set it at position 4 of a quiet frame, where petrel_tx ignores the request. A held stop from a quiet frame lasts into the next burst and halts its first data write (design review, Q4).

petrel_tx and petrel_idle now carry the same frame plan, petrel_frames, and the receiver's copy runs on the local word count. petrel_idle begins a stop only on the word where that plan takes the request (position 4 of a fill or burst frame), as petrel_tx does, and holds it for 16 word cycles whatever the request does.

The logic bench's idle runs (requests held 1 to 20 word cycles from every position of a burst, first quiet, second quiet and fill frame, at skews of -2 and +2 word cycles and d of 1.15 and 2.0, 3952 requests in all) were run once on a copy of the tree with the earlier petrel_idle. It failed 624 requests with 4368 words delivered unsent and none lost. Every failing request was taken in a burst or fill frame and dropped 1 to 6 word cycles after the word that took it (1 to 2 at a skew of +2), and each delivered seven unsent words. A second copy, whose stop was held for 16 word cycles but still began at position 4 of any frame, failed 850 requests with 7728 words lost and none unsent: the requests at position 4 of a quiet frame halted the next burst, and the request after each of them lost words too. With the present RTL no request failed.

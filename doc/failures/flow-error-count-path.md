# The PRBS error count took two word cycles at the slow corner

The first placement of petrel_rx at the WC libraries had a setup slack of -819 ps on error_count, one path of 2.2 ns in a word cycle of 1.33 ns. It ran from the slip register through the slip shifter, the PRBS7 check of 16 bits, a count of the wrong bits that synthesis built as a chain of 15 half adders, and the 16-bit accumulator with its saturation test.

petrel_checker now counts the wrong bits as a tree of adders and registers the count, with a flag (checked) that marks the word it belongs to. The accumulator and the trainer's sweep count errors one word cycle later, on checked in place of valid. The trainer's measurement window moves with them by one word cycle, after the same settle wait, so the codes that the logic bench trains did not change.

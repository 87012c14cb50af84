# Lane eye folded against the wrong bits

The first lane run at tt_25c compared 128 bits with no error but reported an eye height of -256 mV and a width of 0. The eye is folded against the bits sent, and the bench searched the alignment of those bits only from 8 UI before to 64 UI after a bit boundary taken two words after the strobe starts. The transmitter's latency from the logic's word to the wire is about 1.9 words, so the true alignment lay about 9 UI before that boundary, outside the search. The search now covers 64 UI on either side and keeps the alignment with the largest eye height, which gave 229 mV and 0.91 UI on the same waveforms.

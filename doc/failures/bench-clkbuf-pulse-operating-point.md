# Lane buffer pulse run operating point at ff_m40c

The first pulse run at ff_m40c stopped before its transient began. ngspice could not find the operating point of the eleven lane buffers with their phase detectors (source stepping failed, with trouble at xbuf_w30.ma), while the same deck ran at tt_25c and ss_125c.

The run now starts from rest (uic) and the pulses come 400 ps later, when every buffer and detector has long settled. At ss_125c the run from rest gave the same output pulse widths to 0.1 ps as the run from the operating point.

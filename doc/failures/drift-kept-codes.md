# Kept codes leave the eye after a supply droop or a hot wake

Trained at tt_25c, the kept codes lose the model's 1e-12 eye at a wake at 0.665 V (the specification's lowest supply, 5% under the trained one) by 3.9 ps, and at 125 C by 6.0 ps, so drift_errors is 1 at that corner. The strobe path from the received strobe's crossing to the slicer pins takes about 360 ps at the trained codes (strobe receiver, delay line at code 32, duty trim, spine and lane buffer), and nothing tracks it. At 0.665 V it slowed by 27 ps and at 125 C by 31 ps, while the data eye moved by under 2 ps, because data and strobe share the transmitter and the wire and differ only by that path. The trained instants sit 24.5 ps from the eye's late end, and a slower path moves them later. The combined wakes of the drift grid lose the eye further, by 16.7 ps at -40 C with 0.735 V and by 32.8 ps at 125 C with 0.665 V.

The figures come from model.drift on the tt_25c parameter set of the model bench (run base_tt_25c of 2026-12-21), with every wake condition simulated on the schematic netlists (run drift_tt_25c). No limit and no part of the training was changed. Trained at ss_125c the kept codes lose the eye at 0.700 and 0.735 V (by 6.3 and 34.6 ps, the instants moving 37 and 68 ps earlier), and trained at ff_m40c at 0.665 V (by 11.5 ps, 43 ps later), from the parameter sets in tests/cases (runs drift_ss_125c and drift_ff_m40c).

The move is a fixed share of the path's delay, about 8% for a 5% supply step and 9% for 100 C, so only a shorter untracked delay or a wake that retrains the deskew can remove it. The earliest whole eye that deskew already chooses keeps the delay as short as the line allows. Retraining on wake, or tracking the path with a replica, changes the architecture and needs its review.

## Fix

The drift moves with the part of the path that nothing tracks, so a fix must shorten that part, make it less sensitive to the supply, or track it. Three candidates were weighed against the row drift_supply, whose sign-off run of .ci/run on a clean clone of d016ff0 (2026-12-22) gave a margin of +12.7, -6.4 and +10.1 ps at tt_25c, ss_125c and ff_m40c, with shifts of +17.9, -38.3 and +24.1 ps.

A wake that re-centres the deskew code was not built. A short sweep around the kept code needs the transmitter's PRBS7 and a settle time of 12 word cycles at every code, which is retraining and cannot deliver error-free words within 64 word cycles of the wake that the specification asks (specification, Binding rows). A replica ring counted through idle (Tracking through idle in the architecture) was not needed for this row and has not been built.

Held-code runs of the drift bench's strobe path deck at ss_125c (delay code 25, duty code 32, 2026-12-22) split the path at the delay line's output. The receiver and the line took 211.7 ps at 0.665 V and moved by 7.2% at 0.735 V. The duty trim, the spine and the lane buffer, all rvt inverters, took 147.5 ps and moved by 11%. Shortening the fixed part of the path gains little until the deskew can take the eye one UI earlier, because the trained path is the fixed delay plus whatever code reaches the earliest whole eye, and a shorter fixed delay is taken up by a higher code. By estimate from the trained code and the step, the earlier eye's window at ss_125c stops touching code 0 once about 33 ps come off. Slvt devices in the trim's predriver and driver and in the lane buffers alone took 15.5 ps off in the same held-code runs, which would only move the trained code up, so that variant was not run on the benches.

The present design builds every inverter of the trim's signal stages, predriver and driver, and both inverters of each lane buffer, from slvt devices, and keeps the trim capacitors rvt. In the same held-code run, the part after the line fell to 95.7 ps and moved by 5.4%. The deskew now trains on the eye one UI earlier at ss_125c, and the drift bench (`signoff sim signoff/petrel.toml drift`, schematic netlists, model, 2026-12-22) gave the figures below.

| corner | trained codes (delay, duty) | path at the trained and at the wake supply, ps | shift, ps | margin at the wake, ps | before the change |
|---|---|---|---|---|---|
| tt_25c, wake at 0.665 V | 40, 29 | 277.4, 286.8 | +12.9 | +19.0 | codes 29, 32, path 278.7 and 293.1, shift +17.9, margin +12.7 |
| ss_125c, wake at 0.735 V | 17, 18 | 276.2, 257.0 | -25.8 | +5.9 | codes 25, 23, path 359.2 and 327.5, shift -38.3, margin -6.4 |
| ff_m40c, wake at 0.665 V | 30, 37 | 196.8, 207.8 | +16.5 | +15.5 | codes 20, 36, path 194.7 and 213.3, shift +24.1, margin +10.1 |

The stronger trim stages lose a third of the trim range (52.9 to 35.8 ps at ss_125c in the held-code runs), so the duty headroom of the model bench falls from 21.2, 20.1 and 16.8 ps to 14.8, 10.6 and 12.2 ps at tt_25c, ss_125c and ff_m40c, against the 10 ps of row duty_headroom. The model bench runs of 2026-12-22 took their block runs from the drift run of the same corner through the run store, and met every row they print. The grid form, with its temperature and combined wakes, has not been run on the present path.

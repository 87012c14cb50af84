Design review
=============

The plan was reviewed against the specification before design work began. Each finding below was worked as a concrete case, fixed in the plan, and is tied to the test or run that covers it. Findings whose test does not exist yet are marked *not covered* and stand in the sign-off pending list under the same name.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The write clock starts with the first strobe edge, before word 0 is complete, so every word lands one slot late and comes out at latency n + 1.
     - fatal
     - The write enable rises a fixed count of write-clock edges after the divider leaves its cleared state, at reset and at every wake.
     - retimer bench (Icarus): latency over n 5 to 7 and 33 skews, word 0 in slot 0, and a deliberately early write enable that must be caught. Model latency not covered.
   * - R2
     - The strobe stops while the last data word is still in the demux and deserialiser, and leftover half-words are delivered as valid after wake.
     - fatal
     - Bursts start with a fill frame and end with a flush frame, the receiver clears its divider, demux and deserialiser while the strobe is stopped, and idle lasts at least two frames.
     - retimer bench covers the flags and the stop input only. Idle controller, model and wake rows *not covered*.
   * - R3
     - With one UI of delay range at the fast corner the sweep cuts the eye in two and centres on a fragment.
     - major
     - At least 1.7 UI (142 ps) of range at the fast corner; the trainer takes the earliest widest window that touches neither end.
     - delay bench at every corner with the project's row delay_range_fast. Trainer case *not covered*.
   * - R4
     - Over one UI of untracked strobe delay moves the trained sample point by 12 to 21 ps when supply or temperature drift during idle.
     - major
     - Deskew picks the earliest whole eye, and the datasheet gives the drift the kept codes tolerate.
     - *not covered* (model).
   * - R5
     - A noiseless slicer gives 0% or 100% ones at every trim code, so a search for 50% dithers until its time-out.
     - major
     - The trim search stops where the majority decision changes sign, and an end code without a change sets the failure bit.
     - *not covered* (trainer).
   * - R6
     - With a true sigma of 11 mV, 20 fixed seeds measure 10 to 12 mV only 42% of the time.
     - major
     - One stated per-device sigma, set so that the fixed 20 seeds give 11 mV at typical.
     - *not covered* (slicer bench).
   * - R7
     - A trim DAC budgeted at exactly 35 mV gives 28 to 33 mV at the weak corner.
     - major
     - Plus or minus 45 mV at typical and at least 35 mV at every corner, step 2 mV or less.
     - slicer unit bench at three corners. Slicer bench row trim_range *not covered*.
   * - R8
     - The model's statistical eye and the transistors' 127-bit eye are different quantities, so the agreement row passes by chance.
     - major
     - The model superposes its pulse responses over the lane's own sequence and offsets for the agreement row.
     - *not covered* (model).
   * - R9
     - Block measurement repeated in every bench takes over 30 minutes of CI on 8 cores.
     - major
     - Only the slicer bench loops over seeds, and faults aim at short benches.
     - CI wall time printed at the end of every CI run.
   * - R10
     - The slow corner is the best for inter-symbol interference, the termination spread gives 11% reflection at the fast corner, and the wire's DC drop was unstated.
     - minor
     - Line constants stated, the eye budgeted at both extremes, driver sized for 240 mV at the far end at the slow corner.
     - channel bench; lane bench eye figures at every corner.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Words after an idle request and the flush words are written with fresh flags and delivered as valid, because the write enable falls only after the strobe has stopped.
     - major
     - The retimer stops writing from the first flush word (input wstop) and keeps per-slot toggle flags. The idle controller must drive wstop from the frame count.
     - retimer bench drives wstop as a stand-in. Idle controller *not covered*.
   * - S2
     - A calibration switch to the reference cannot zero the slicer input while the wire is driven, so trim sees the data or a divided offset of about 40 mV.
     - major
     - A changeover: in calibration one device disconnects the slicer input from the wire and another ties it to the reference.
     - slicer cell and its unit bench. Trim search on the slicer bench with the wire toggling *not covered*.
   * - S3
     - The shared strobe path is sized and measured with one lane's load instead of eight, and the energy row divides by eight a path that serves one wire.
     - major
     - The strobe path is a level of its own, and the delay and lane benches load it with the slicer clock inputs of all eight lanes.
     - delay bench and lane bench.
   * - S4
     - An untrimmed offset in the strobe receiver moves rising and falling edges apart, over the 3 ps duty-cycle budget.
     - major
     - Run the strobe receiver with the mismatch seeds, pass the worst duty-cycle error to the model, and size or trim it to stay within 3 ps.
     - nominal duty error in the delay bench (row strobe_duty). Mismatch run *not covered*.

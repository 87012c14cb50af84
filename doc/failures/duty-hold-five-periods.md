# Duty codes outlast a five-period hold

With the delay line of transmission-gated unit loads, the duty bench at ss_125c stopped with "fewer than 4 edge pairs for duty code 49 between 2813 and 3647 ps" in the clean-clone CI run of 2026-12-21, and the model, lane and drift benches, which take the duty sweep from the same run store, stopped with it. No edge was lost. The duty sweep held each code five strobe periods and counts four edge pairs from the first lineb edge 30 ps after the change, whose sclkb edge must reach the slicer pin before the next change. That needs the first lineb edge's phase after the change plus the trim and lane buffer delay to stay under about 300 ps. The new line is about 100 ps faster at delay code 32, which moved lineb's phase against the change times and left the fourth pair's sclkb edge past the end of the hold from duty code 49 on. With every wire load doubled the spine driver study had met the same limit from duty code 52 (design failure note: code 31 outlasts its hold with doubled wire loads).

Each duty code is now held six periods, which gives one more lineb edge of room at any phase. The four pairs counted, and so every duty figure, are the same as with five periods wherever five fitted.

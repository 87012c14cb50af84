# Energy tests blind to a factor of 2

A copy of the measurement module with the trapezoid's division by 2 removed still passed every energy test. The tests compared energies of about 58 fJ with `pytest.approx`, whose default absolute tolerance of 1e-12 is larger than the values themselves, so any femtojoule answer matched.

The tests now compare energies in femtojoules or as ratios with no absolute tolerance, and times in UI. The same copy now fails three tests, and the unmodified module passes.

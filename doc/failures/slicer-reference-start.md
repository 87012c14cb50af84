# Reference not charged in runs started from zero

With ngspice's operating point skipped (`uic`), the first threshold runs put code 0 at -44 mV on the committed slicer, whose offset is about 0. The reference's 200 fF decoupling behind 600 ohm started at 0 V and was still 25 mV low at the second decision. Each instance now sets `.ic v(refK)=0.13` with `uic`, and code 0 came back to 0.00 mV.

`uic` is used because decks with several slicers reach their operating point only after failed gmin and source stepping, and the runner treats the source stepping warning as a failed run. Skipping the operating point also cut a 6-slicer threshold deck from 14.9 s to 4.4 s.

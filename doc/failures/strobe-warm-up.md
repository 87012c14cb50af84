# Received strobe still settling after 20 periods

Driven from the strobe driver through channel1, the received strobe's high time at the receiver's reference grew from 76.0 to 80.6 ps over the first 20 periods at tt_25c, and at ss_125c the spacing at the slicer pins still moved by 2 ps between the 20th and the 40th period. The slow part is the wire's low-frequency response, which sets the strobe's mean level. The delay bench now runs 40 periods before its first measured code.

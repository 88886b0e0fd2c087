# Tune runs read after the bias has settled, 2026-12-24

`signoff sim signoff/teklo.toml tune --corner CORNER --samples 0 -j 3` on the extracted core (varactor array, pair and bias drawn; follower, detector and comparator on their schematics), amplitude loop open. Each tune deck now reads its point only once the supply current has also moved by under 0.5% over each of the last two 0.5 ns chunks (doc/design_notes.md, "Tune points read during the bias overshoot"). The figures are those that the tune command printed.

## Line at 1.29 pH

The tune decks with the new reading, on the line of commit 419cf39. At ss_cold the low deck stopped with "Timestep too small" in the pair's npn13G2 at 16.501 ns, the time of an edge of the start-pulse source, so that corner gave no figures.

| Corner | f_low (GHz) | f_mid (GHz) | f_high (GHz) | amp_min (mV) | idd at vcc/2 (mA) |
|---|---|---|---|---|---|
| tt | 58.465 | 62.559 | 67.077 | 618.33 | 25.899 |
| ss_hot | 57.856 | 62.094 | 65.373 | 348.57 | 18.524 |
| ss_cold | stopped | stopped | stopped | stopped | stopped |
| ff_cold | 57.849 | 62.004 | 68.153 | 768.99 | 34.624 |
| ff_hot | 58.788 | 62.172 | 67.344 | 740.52 | 34.267 |

band_low, which the earlier reading had met at every corner, is missed at tt and ff_hot.

## Line at 1.36 pH

lstrip raised from 1.29 to 1.36 pH (spice/teklo_line.sp). The runs at tt, ss_hot and ff_hot used the start pulses of a pulse source. At ff_cold the first run of the high deck stopped with "Timestep too small" at 6.5 ns, again the time of an edge of that source, so the start pulses became a behavioural source with no breakpoints, and ff_cold and ss_cold were run with it.

| Corner | f_low (GHz) | f_mid (GHz) | f_high (GHz) | amp_min (mV) | idd at vcc/2 (mA) | strip peak (V) | vce peak (V) |
|---|---|---|---|---|---|---|---|
| tt | 56.908 | 60.94 | 65.334 | 629.31 | 25.625 | 1.9822 | 1.8228 |
| ss_hot | 56.361 | 60.451 | 63.676 | 363.42 | 18.664 | 1.6881 | 1.5112 |
| ss_cold | 56.593 | 60.461 | 64.399 | 476.6 | 20.128 | 1.789 | 1.6453 |
| ff_cold | 56.264 | 60.385 | 66.372 | 786.6 | 34.29 | 2.2378 | 2.0671 |
| ff_hot | 57.213 | 60.528 | 65.565 | 755.89 | 34.047 | 2.1732 | 1.9673 |

Every corner meets band_low and band_high, and the design targets of 57.5 and 63.5 GHz too (57.21 GHz at ff_hot, 63.68 GHz at ss_hot). A tune run took 28 to 42 CPU minutes a corner (three decks at once), against 16 to 20 before the reading changed.

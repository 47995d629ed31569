OTA loop bench
==============

The first loop benches of OTA1 and OTA2 reported a unity-gain frequency of 170 Hz and a phase margin of 269 degrees. The fault was in the bench. The virtual grounds were fed their DC level through 49 kohm, which took the feedback factor to zero at low frequency, so the search for 0 dB found a rising crossing near 170 Hz. The integrator capacitors were also 40 um squares instead of the design's units.

The benches now build the real stage network from the cells and capacitor arrays of the modulator, feed the virtual grounds through 1 Tohm, take the first falling crossing, and report the worse of the two clock phases.

# ZCD noise over the estimate budget without cascodes

The first ZCD (lvt input pair, W = 2 um, L = 4 um, no cascodes) gave 33.6 uV rms in the noise bench at ss, 85 C, against a 25 uV budget for the whole circuit. Most of it came from the first stage's wide noise bandwidth.

Fix: a standard-Vt pair (W = 1.5 um, L = 2 um) with lvt cascodes whose gates sit on the threshold input, which needs no extra bias line. The first stage gain rose to 620 and the estimate fell to 22.9 uV rms (noise bench at ss, 85 C), at the cost of 16 ns more trip delay at tt.

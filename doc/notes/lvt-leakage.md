# Leaky lvt pfets on switches that are off while vo is preset

The first switch sizes used pfet_01v8_lvt (L = 0.35 um) for every wide-range transmission gate. At ff and 85 C such a device leaks about 240 nA/um with Vgs = 0 (sizing/switches.py prints the figure). The output-side switch of the idle C2 or C4, the Cq switch and the CMFB sense switch are off while their vo is preset to vdd, which is exactly Vgs = 0. In the 0.2 us of a preset that moves a 6 pF integrating capacitor by several millivolts and Cq (0.1 pF) by over 100 mV.

Fix: those switches use standard-Vt pfets, which leak about 1.5 pA/um there, and the nfet_lvt half is made wider to keep the on-resistance limit near 1 V at ss. sizing/switches.py now takes an off-leakage limit for each switch.

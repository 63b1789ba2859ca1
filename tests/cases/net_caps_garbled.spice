* garbled capacitor value, written for the net capacitance tests
C0 outp vss 5.0f0

* both injection switches on one buffer phase
xilfd vdd_ilfd 0 vbn vbp bufp bufp k0 k1 k2 outp outn ilfd

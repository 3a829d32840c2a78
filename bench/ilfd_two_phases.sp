* injection switches on opposite buffer phases
xilfd vdd_ilfd 0 vbn vbp bufp bufn k0 k1 k2 outp outn ilfd

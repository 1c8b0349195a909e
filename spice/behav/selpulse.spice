* Select pulse, behavioural view
.subckt selpulse REF RX SEL SELB VDD VSS
Bsel selx VSS V = (v(REF) > v(VDD)/2 && v(RX) > 0.5) ? v(VDD) : 0
Rs selx SEL 100
Cs SEL VSS 100f
Bselb SELB VSS V = v(VDD) - v(SEL)
.ends selpulse

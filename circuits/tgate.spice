* ---------------------------------------------------------------------------
* tgate.spice  LVT transmission gate for switched-capacitor paths
* ---------------------------------------------------------------------------

.subckt tgate a b en enb vdd vss wn=1 wp=2

* Minimum length on both halves keeps charge injection low
xn a en  b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}

.ends tgate

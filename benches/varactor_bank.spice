* Varactor bank model of the specification: the load that the tuning line
* sees besides cload. 32 kit varactors cap_var_lvt w=5 l=2 as one instance
* with vm=32, gates on an ideal 0.9 V (the tank's common mode), wells on the
* tuning line through one 1 kOhm wiring resistor, substrate at 0 V.
* Used by every bench: Xbank <line> varactor_bank

.subckt varactor_bank LINE
Vtank G 0 0.9
Rwire LINE W 1k
Xvar G W 0 sky130_fd_pr__cap_var_lvt w=5 l=2 vm=32
.ends varactor_bank

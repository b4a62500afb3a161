llatune comparator: decisions at +-2 mV, +-0.2 mV and OUT's extremes, idle current, kickback
* INN is VREFH through rref (as in trim); INP steps while CLK is low, once a cycle:
*   cycle  0    1       2       3         4         5    6         7         8
*   INP    0.3  INN+2m  INN-2m  INN+0.2m  INN-0.2m  1.3  INN-0.2m  INN+0.2m  0.3
*   Q      0    1       0       1         0         1    0         1         0
* Q is read just before the next rising CLK (so it has held through the reset phase).
* Then CLK stops low (idle current averaged over 10T..13T), rises once at 13.5T and stays
* high with INP = INN + 2 mV (Q -> 1); idle current averaged over 15T..18T.
* Figures: q_ok (1 when all 11 readings of Q are right), tdec_ns (worst CLK rise to Q at
* VDD/2 over the 9 decisions that change Q), idle_na (worst of the two idle averages),
* kick_mv (largest excursion of INN from VREFH while clocked).
.param vdd=1.8 vrefh=0.65 rref=5 fclk=10e6
.csparam tper={1/fclk}
.csparam vmid={vdd/2}
.csparam vref={vrefh}
Vdd vdd 0 {vdd}
Vrh rh 0 {vrefh}
Rrh rh inn {rref}
Vraw raw 0 PULSE(0 {vdd} {0.5/fclk} 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
Ven en 0 PWL(0 1 {9.25/fclk} 1 {9.25/fclk+0.2n} 0)
Vhi hi 0 PWL(0 0 {13.5/fclk} 0 {13.5/fclk+0.2n} 1)
Bclk clk 0 V = v(raw)*v(en) + {vdd}*v(hi)
Vinp inp 0 PWL(
+ 0 0.3 {1/fclk} 0.3
+ {1/fclk+1n} {vrefh+2m} {2/fclk} {vrefh+2m}
+ {2/fclk+1n} {vrefh-2m} {3/fclk} {vrefh-2m}
+ {3/fclk+1n} {vrefh+0.2m} {4/fclk} {vrefh+0.2m}
+ {4/fclk+1n} {vrefh-0.2m} {5/fclk} {vrefh-0.2m}
+ {5/fclk+1n} 1.3 {6/fclk} 1.3
+ {6/fclk+1n} {vrefh-0.2m} {7/fclk} {vrefh-0.2m}
+ {7/fclk+1n} {vrefh+0.2m} {8/fclk} {vrefh+0.2m}
+ {8/fclk+1n} 0.3 {9/fclk} 0.3
+ {9/fclk+1n} {vrefh-2m} {13/fclk} {vrefh-2m} {13/fclk+1n} {vrefh+2m} {18/fclk} {vrefh+2m}
+ )
Xdut vdd 0 inp inn clk q llatune_comparator
Cq q 0 5f   $ the SAR logic's input
.control
set num_threads=1
save v(clk) v(q) v(inn) i(Vdd)
let tstop = 18*tper
tran 0.05n $&tstop
let ok = 1
let ts = 1.5*tper - 2n
meas tran qr0 FIND v(q) AT=$&ts
if ((qr0 gt vmid) ne 0)
  let ok = 0
  echo wrong decision in cycle 0
end
let ts = 2.5*tper - 2n
meas tran qr1 FIND v(q) AT=$&ts
if ((qr1 gt vmid) ne 1)
  let ok = 0
  echo wrong decision in cycle 1
end
let ts = 3.5*tper - 2n
meas tran qr2 FIND v(q) AT=$&ts
if ((qr2 gt vmid) ne 0)
  let ok = 0
  echo wrong decision in cycle 2
end
let ts = 4.5*tper - 2n
meas tran qr3 FIND v(q) AT=$&ts
if ((qr3 gt vmid) ne 1)
  let ok = 0
  echo wrong decision in cycle 3
end
let ts = 5.5*tper - 2n
meas tran qr4 FIND v(q) AT=$&ts
if ((qr4 gt vmid) ne 0)
  let ok = 0
  echo wrong decision in cycle 4
end
let ts = 6.5*tper - 2n
meas tran qr5 FIND v(q) AT=$&ts
if ((qr5 gt vmid) ne 1)
  let ok = 0
  echo wrong decision in cycle 5
end
let ts = 7.5*tper - 2n
meas tran qr6 FIND v(q) AT=$&ts
if ((qr6 gt vmid) ne 0)
  let ok = 0
  echo wrong decision in cycle 6
end
let ts = 8.5*tper - 2n
meas tran qr7 FIND v(q) AT=$&ts
if ((qr7 gt vmid) ne 1)
  let ok = 0
  echo wrong decision in cycle 7
end
let ts = 9.5*tper - 2n
meas tran qr8 FIND v(q) AT=$&ts
if ((qr8 gt vmid) ne 0)
  let ok = 0
  echo wrong decision in cycle 8
end
let ts = 13.4*tper
meas tran qrlow FIND v(q) AT=$&ts
if ((qrlow gt vmid) ne 0)
  let ok = 0
  echo wrong Q at qrlow
end
let ts = 18*tper-1n
meas tran qrhigh FIND v(q) AT=$&ts
if ((qrhigh gt vmid) ne 1)
  let ok = 0
  echo wrong Q at qrhigh
end
let tdmax = 0
let ts = 1.5*tper
meas tran td1 TRIG v(clk) VAL=$&vmid RISE=2 TARG v(q) VAL=$&vmid TD=$&ts CROSS=1
let tdmax = (td1 gt tdmax) ? td1 : tdmax
let ts = 2.5*tper
meas tran td2 TRIG v(clk) VAL=$&vmid RISE=3 TARG v(q) VAL=$&vmid TD=$&ts CROSS=1
let tdmax = (td2 gt tdmax) ? td2 : tdmax
let ts = 3.5*tper
meas tran td3 TRIG v(clk) VAL=$&vmid RISE=4 TARG v(q) VAL=$&vmid TD=$&ts CROSS=1
let tdmax = (td3 gt tdmax) ? td3 : tdmax
let ts = 4.5*tper
meas tran td4 TRIG v(clk) VAL=$&vmid RISE=5 TARG v(q) VAL=$&vmid TD=$&ts CROSS=1
let tdmax = (td4 gt tdmax) ? td4 : tdmax
let ts = 5.5*tper
meas tran td5 TRIG v(clk) VAL=$&vmid RISE=6 TARG v(q) VAL=$&vmid TD=$&ts CROSS=1
let tdmax = (td5 gt tdmax) ? td5 : tdmax
let ts = 6.5*tper
meas tran td6 TRIG v(clk) VAL=$&vmid RISE=7 TARG v(q) VAL=$&vmid TD=$&ts CROSS=1
let tdmax = (td6 gt tdmax) ? td6 : tdmax
let ts = 7.5*tper
meas tran td7 TRIG v(clk) VAL=$&vmid RISE=8 TARG v(q) VAL=$&vmid TD=$&ts CROSS=1
let tdmax = (td7 gt tdmax) ? td7 : tdmax
let ts = 8.5*tper
meas tran td8 TRIG v(clk) VAL=$&vmid RISE=9 TARG v(q) VAL=$&vmid TD=$&ts CROSS=1
let tdmax = (td8 gt tdmax) ? td8 : tdmax
let ts = 13.5*tper
meas tran td9 TRIG v(clk) VAL=$&vmid RISE=10 TARG v(q) VAL=$&vmid TD=$&ts CROSS=1
let tdmax = (td9 gt tdmax) ? td9 : tdmax
let t1 = 10*tper
let t2 = 13*tper
meas tran ilow AVG i(Vdd) FROM=$&t1 TO=$&t2
let t1 = 15*tper
let t2 = 18*tper
meas tran ihigh AVG i(Vdd) FROM=$&t1 TO=$&t2
let idle = (abs(ilow) gt abs(ihigh)) ? abs(ilow) : abs(ihigh)
let t1 = 0.5*tper
let t2 = 9.5*tper
meas tran vinnmax MAX v(inn) FROM=$&t1 TO=$&t2
meas tran vinnmin MIN v(inn) FROM=$&t1 TO=$&t2
let kick = (vinnmax - vref gt vref - vinnmin) ? vinnmax - vref : vref - vinnmin
let tdec_ns = tdmax*1e9
let idle_na = idle*1e9
let kick_mv = kick*1e3
let ilow_na = abs(ilow)*1e9
let ihigh_na = abs(ihigh)*1e9
echo "q_ok = $&ok"
echo "tdec_ns = $&tdec_ns"
echo "idle_na = $&idle_na"
echo "idle_clklow_na = $&ilow_na"
echo "idle_clkhigh_na = $&ihigh_na"
echo "kick_mv = $&kick_mv"
.endc
.end

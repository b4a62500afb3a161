llatune ladder: all 1024 codes at DC, ladder alone
* VREFH and VREFL come from ideal sources through rref (as from an on-chip reference buffer).
* The code is a swept source Vcode; each LD bit is a B source that decodes it, so one .dc
* sweep steps the ladder through every code, each point starting from the last solution.
* Writes ladder.dat (code, VLAD, current out of the VREFH source) for benches/post_ladder.py.
.param vdd=1.8 vrefh=0.65 vrefl=0.15 rref=5
Vdd vdd 0 {vdd}
Vrh rh 0 {vrefh}
Vrl rl 0 {vrefl}
Rrh rh vrefh {rref}
Rrl rl vrefl {rref}
Vcode c 0 0
B0 ld0 0 V = {vdd}*(floor((v(c)+0.5)/1) - 2*floor((v(c)+0.5)/2))
B1 ld1 0 V = {vdd}*(floor((v(c)+0.5)/2) - 2*floor((v(c)+0.5)/4))
B2 ld2 0 V = {vdd}*(floor((v(c)+0.5)/4) - 2*floor((v(c)+0.5)/8))
B3 ld3 0 V = {vdd}*(floor((v(c)+0.5)/8) - 2*floor((v(c)+0.5)/16))
B4 ld4 0 V = {vdd}*(floor((v(c)+0.5)/16) - 2*floor((v(c)+0.5)/32))
B5 ld5 0 V = {vdd}*(floor((v(c)+0.5)/32) - 2*floor((v(c)+0.5)/64))
B6 ld6 0 V = {vdd}*(floor((v(c)+0.5)/64) - 2*floor((v(c)+0.5)/128))
B7 ld7 0 V = {vdd}*(floor((v(c)+0.5)/128) - 2*floor((v(c)+0.5)/256))
B8 ld8 0 V = {vdd}*(floor((v(c)+0.5)/256) - 2*floor((v(c)+0.5)/512))
B9 ld9 0 V = {vdd}*(floor((v(c)+0.5)/512) - 2*floor((v(c)+0.5)/1024))
Xdut vdd 0 vrefh vrefl ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 vlad llatune_ladder
.control
set num_threads=1
save v(vlad) i(Vrh)
dc Vcode 0 1023 1
let iref = -i(Vrh)
wrdata ladder.dat v(vlad) iref
let i341 = iref[341]*1e6
echo "iref_341_ua = $&i341"
.endc
.end

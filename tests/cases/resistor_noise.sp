rppd and rhigh thermal noise against sqrt(4kTR)
.lib cornerRES.lib res_typ
.option method=gear reltol=1e-4
.temp 27

* RPPD
VRPPD rppd_in 0 dc 0 ac 1
XRPPD rppd_in rppd_out 0 rppd w=1u l=10u
CRPPD rppd_out 0 1n

* RHIGH
VRHIGH rhigh_in 0 dc 0 ac 1
XRHIGH rhigh_in rhigh_out 0 rhigh w=0.5u l=10u
CRHIGH rhigh_out 0 100p

* RESISTANCE COPIES
* R is read from biased copies, because a DC current adds flicker noise to the resistor under test.
IRPPD 0 rppd_dc dc 1u
XRPPD_DC rppd_dc 0 0 rppd w=1u l=10u
IRHIGH 0 rhigh_dc dc 1u
XRHIGH_DC rhigh_dc 0 0 rhigh w=0.5u l=10u

.control
op
let rppd_ohm = v(rppd_dc)/1u
let rhigh_ohm = v(rhigh_dc)/1u
let rppd_corner_hz = 1/(2*pi*rppd_ohm*1n)
let rhigh_corner_hz = 1/(2*pi*rhigh_ohm*100p)
print rppd_ohm rhigh_ohm rppd_corner_hz rhigh_corner_hz

noise v(rppd_out) VRPPD dec 1 1k 10k
setplot noise1
let rppd_hz = frequency[0]
let rppd_vn = onoise_spectrum[0]
print rppd_hz rppd_vn

noise v(rhigh_out) VRHIGH dec 1 1k 10k
setplot noise3
let rhigh_hz = frequency[0]
let rhigh_vn = onoise_spectrum[0]
print rhigh_hz rhigh_vn
.endc
.end

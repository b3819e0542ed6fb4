* startup bench: reference start-up into the full bias load

* ----------------------------------------------------------------------------
* Reference and loads
* ----------------------------------------------------------------------------
* case 0: supply up, PDREF falls at 20 ns; case 1: PDREF low, supply ramps
* from 0 to vdd between 20 and 120 ns. Time is counted from 20 ns in case 0
* and from 120 ns in case 1.
.param case=0
.param c0={case==0 ? 1 : 0}
VDD vdd 0 PWL(0 {c0*vdd} 20n {c0*vdd} 120n {vdd})
VPD pd0 0 PWL(0 {c0*vdd} 20n {c0*vdd} 20.1n 0)
XBPD pdref pd0 vdd 0 sg13g2_buf_1
XREF pdref vbn vbp vdd 0 reference

* est. wire: bias nets across the macro
CVBN vbn 0 1p
CVBP vbp 0 1p
* est. load: bias-unit gates of 16 column sensor pairs, about 150 um2 per net
XLN 0 vbn 0 0 sg13_lv_nmos w=77u l=2u ng=20 ad=5.6p as=5.6p pd=20u ps=20u
XLP vdd vbp vdd vdd sg13_lv_pmos w=71u l=2u ng=18 ad=5.1p as=5.1p pd=18u ps=18u

* unit probes: a sensor's bias unit of each type
XUN un vbn 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
VUN un 0 0.5
XUP up vbp vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
VUP vdd up 0.6

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
let worst = 0
foreach k 0 1
  alterparam case=$k
  reset
  tran 0.5n 500n
  let iun = -i(vun)
  let iup = -i(vup)
  meas tran fn find iun at=500n
  meas tran fp find iup at=500n
  let t0 = 20n + $k*100n
  let dn = abs(iun/fn - 1)
  let dp = abs(iup/fp - 1)
  meas tran tn when dn=0.05 fall=last
  meas tran tp when dp=0.05 fall=last
  let sn = (tn - t0)*1e9
  let sp = (tp - t0)*1e9
  let un = fn*1e6
  let up = fp*1e6
  echo "case $k: unit currents $&un uA and $&up uA, settled in $&sn ns and $&sp ns"
  if sn gt worst
    let worst = sn
  end
  if sp gt worst
    let worst = sp
  end
end
echo "settle_ns = $&worst"
.endc
.end

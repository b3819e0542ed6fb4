* stability bench: follower loop gain of both sensors at hold

* ----------------------------------------------------------------------------
* Sensors, bias and rail loads
* ----------------------------------------------------------------------------
* Each sensor runs with its follower loop opened between GF and GM by a
* series source VI, with a current source II at GF. Two AC runs (VI, then
* II) give the loading-free return ratio at the break.
VDD vdd 0 {vdd}
XREF 0 vbn vbp vdd 0 reference
CVBN vbn 0 1p
CVBP vbp 0 1p

* supply-side sensor, bypass open, hold switch closed
XSD vddv 0 vdd 0 vdd setn vbn vbp vdd 0 gfd gmd bics_vdd_loop
VID gmd gfd dc 0 ac {1-inj}
IID 0 gfd dc 0 ac {inj}
* est. column load on the rail: storage nodes, straps and well, and the
* hold current of 16 cells
CRD vddv 0 {crail}
RRD vddv 0 {(vdd-0.12)/ileak}

* ground-side sensor, bypass open, hold switch closed
XSS vssv 0 vdd 0 vdd setp vbn vbp vdd 0 gfs gms bics_vss_loop

* a second sensor pair on the same bias nets, with its bypass closed as in
* an accessed column; instantiating the cells also brings in the loop-open
* subcircuits above
XPD vddp vdd 0 0 vdd setnp vbn vbp vdd 0 bics_vdd
XPS vssp vdd 0 0 vdd setpp vbn vbp vdd 0 bics_vss
VIS gms gfs dc 0 ac {1-inj}
IIS 0 gfs dc 0 ac {inj}
CRS vssv 0 {crail}
RRS vdd vssv {(vdd-0.12)/ileak}

.param inj=0 crail=60f ileak=1n
.nodeset v(xref.vn)=0.25 v(xref.vp)={vdd-0.55} v(vbn)=0.42 v(vbp)={vdd-0.7}
.nodeset v(vddv)={vdd-0.11} v(gfd)={vdd-0.5} v(vssv)=0.11 v(gfs)=0.45
* hold state: trip inverters released
.nodeset v(setn)={vdd} v(setp)=0
.nodeset v(xsd.x)=0.1 v(xss.x)={vdd-0.1}

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
* Left of the break the follower gives v_f = a v_m - Z_s i, right of it the
* mirror gates load the break with Z_l. From run V (VI = 1) and run I
* (II = 1) a, Z_s and Z_l follow, and T = -a Z_l/(Z_l + Z_s).
.control
set num_threads=1
let pm = 1e3
let lost = 0

* operating point of the loop sensors
op
let opsetn = v(setn)
let opsetp = v(setp)
let opvd = v(vddv)
let opvs = v(vssv)
echo "operating point: setn $&opsetn V, setp $&opsetp V, vddv $&opvd V, vssv $&opvs V"

* hold drop of each rail, supply side first
let dropd = 1e3*(v(vdd) - v(vddv))
let drops = 1e3*v(vssv)
echo "hold_drop_mv = $&dropd"
echo "hold_drop_mv = $&drops"

foreach c 30f 70f
  alterparam crail=$c
  alterparam inj=0
  reset
  ac dec 40 1k 100g
  set p1 = $curplot
  let vfd1 = v(gfd)
  let vmd1 = v(gmd)
  let id1 = -i(vid)
  let vfs1 = v(gfs)
  let vms1 = v(gms)
  let is1 = -i(vis)
  alterparam inj=1
  reset
  ac dec 40 1k 100g
  let vd2 = v(gfd)
  let id2 = -i(vid)
  let vs2 = v(gfs)
  let is2 = -i(vis)
  foreach side 0 1
    if $side eq 0
      let vf1 = {$p1}.vfd1
      let vm1 = {$p1}.vmd1
      let i1 = {$p1}.id1
      let v2 = vd2
      let i2 = id2
    else
      let vf1 = {$p1}.vfs1
      let vm1 = {$p1}.vms1
      let i1 = {$p1}.is1
      let v2 = vs2
      let i2 = is2
    end
    let a = (vf1*(i2 - 1) - i1*v2)/(vm1*(i2 - 1) - i1*v2)
    let zs = v2*(a - 1)/(i2 - 1)
    let zl = vm1/i1
    let t = -a*zl/(zl + zs)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let t0 = tdb[0]

    * a failed meas keeps its old value, so fc starts below any crossover
    let fc = -1
    meas ac fc when tdb=0 fall=1
    if fc gt 0
      meas ac phc find tph at=fc
      let m = 180 + phc
      let m = m - 360*floor((m + 180)/360)
      echo "sensor $side (0 supply, 1 ground side), rail $c: dc loop gain $&t0 dB, crossover $&fc Hz, margin $&m deg"
      if m lt pm
        let pm = m
      end
    else
      let lost = lost + 1
      echo "sensor $side (0 supply, 1 ground side), rail $c: dc loop gain $&t0 dB, no crossover"
    end
  end
end

* no figure when a crossover is missing
if lost eq 0
  echo "phase_margin_deg = $&pm"
else
  echo "phase margin not judged: $&lost loop gains without a crossover"
end
.endc
.end

* trip bench: injected rail current at which each sensor trips

* ----------------------------------------------------------------------------
* Column, reference and loads
* ----------------------------------------------------------------------------
.include $ROOT/spice/column.spice

VDD    vdd    0 {vdd}
VBENCH vbench 0 {vdd}
XCOL lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo q byp hold arm clr flag vbn vbp vdd 0 column
XREF lo vbn vbp vdd 0 reference
* est. wire: bias nets across the macro
CVBN vbn 0 1p
CVBP vbp 0 1p
XQLOAD qload q vbench 0 sg13g2_buf_1
CQLOAD q 0 10f
XFLOAD fload flag vbench 0 sg13g2_buf_1
CFLOAD flag 0 10f
VLO lo 0 0

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* holding with the bypass open and ARM high
VBYP  byp0  0 0
VARM  arm0  0 {vdd}
VCLR  clr0  0 0
XBBYP  byp  byp0  vbench 0 sg13g2_buf_4
XBHOLD hold lo    vbench 0 sg13g2_buf_4
XBARM  arm  arm0  vbench 0 sg13g2_buf_1
XBCLR  clr  clr0  vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
* The sensors are static current comparators, so each trip point comes
* from a DC sweep of the current injected into its own rail, one sensor a
* sweep. A plain operating point cannot be used: the cells and the trip
* inverters have metastable DC solutions, and the solver lands on a
* half-tripped sensor with every cell at mid-rail. Each sweep therefore
* starts with the sensor outputs, the rails and the cells pinned at hold by
* bench conductances, releases them in half-decade steps and then injects.
* A point that fails to converge restarts from a fresh operating point, so
* the cell data are checked at every point used. The direct solve of the
* first point never converges here and is skipped.
.option noopiter

* sweep index k
*   0 to 15     sensor and rail pins 1 mS x 10^(-k/2)
*   16 to 31    cell pins 1 mS x 10^(-(k-16)/2)
*   32 on       injection, 2 nA steps to 300 nA, then 20 nA steps to 1 uA
VSWD swd 0 0
VSWS sws 0 0
BK   k   0 V=v(swd) + v(sws)
BPIN pin 0 V=(v(k) < 15.5) ? pow(10, -0.5*v(k)) : 0
BPIC pic 0 V=(v(k) < 15.5) ? 1 : ((v(k) < 31.5) ? pow(10, -0.5*(v(k) - 16)) : 0)
BUDD ud 0 V=max(v(swd) - 32, 0)
BUSS us 0 V=max(v(sws) - 32, 0)
BIDD xcol.vddv idd I=1n*(2*min(v(ud), 150) + 20*max(v(ud) - 150, 0))
BISS vdd iss I=1n*(2*min(v(us), 150) + 20*max(v(us) - 150, 0))
VIDD idd 0 0
VISS iss xcol.vssv 0

* pins at hold: SETN high, SETP low, rails 150 and 120 mV inside the
* supplies, alternating data
.param gpin=1m
BPN vdd xcol.setn I={gpin}*v(pin)*(v(vdd) - v(xcol.setn))
BPP xcol.setp 0 I={gpin}*v(pin)*v(xcol.setp)
BPDD vdd xcol.vddv I={gpin}*v(pin)*({vdd-0.15} - v(xcol.vddv))
BPSS xcol.vssv 0 I={gpin}*v(pin)*(v(xcol.vssv) - 0.12)
BPC0  xcol.xc0.q xcol.vssv I={gpin}*v(pic)*(v(xcol.xc0.q) - v(xcol.vssv))
BPC1  xcol.vddv xcol.xc1.q I={gpin}*v(pic)*(v(xcol.vddv) - v(xcol.xc1.q))
BPC2  xcol.xc2.q xcol.vssv I={gpin}*v(pic)*(v(xcol.xc2.q) - v(xcol.vssv))
BPC3  xcol.vddv xcol.xc3.q I={gpin}*v(pic)*(v(xcol.vddv) - v(xcol.xc3.q))
BPC4  xcol.xc4.q xcol.vssv I={gpin}*v(pic)*(v(xcol.xc4.q) - v(xcol.vssv))
BPC5  xcol.vddv xcol.xc5.q I={gpin}*v(pic)*(v(xcol.vddv) - v(xcol.xc5.q))
BPC6  xcol.xc6.q xcol.vssv I={gpin}*v(pic)*(v(xcol.xc6.q) - v(xcol.vssv))
BPC7  xcol.vddv xcol.xc7.q I={gpin}*v(pic)*(v(xcol.vddv) - v(xcol.xc7.q))
BPC8  xcol.xc8.q xcol.vssv I={gpin}*v(pic)*(v(xcol.xc8.q) - v(xcol.vssv))
BPC9  xcol.vddv xcol.xc9.q I={gpin}*v(pic)*(v(xcol.vddv) - v(xcol.xc9.q))
BPC10 xcol.xc10.q xcol.vssv I={gpin}*v(pic)*(v(xcol.xc10.q) - v(xcol.vssv))
BPC11 xcol.vddv xcol.xc11.q I={gpin}*v(pic)*(v(xcol.vddv) - v(xcol.xc11.q))
BPC12 xcol.xc12.q xcol.vssv I={gpin}*v(pic)*(v(xcol.xc12.q) - v(xcol.vssv))
BPC13 xcol.vddv xcol.xc13.q I={gpin}*v(pic)*(v(xcol.vddv) - v(xcol.xc13.q))
BPC14 xcol.xc14.q xcol.vssv I={gpin}*v(pic)*(v(xcol.xc14.q) - v(xcol.vssv))
BPC15 xcol.vddv xcol.xc15.q I={gpin}*v(pic)*(v(xcol.vddv) - v(xcol.xc15.q))
.nodeset v(xcol.vddv)={vdd-0.11} v(xcol.vssv)=0.11 v(xcol.setn)={vdd} v(xcol.setp)=0
.nodeset v(vbn)=0.42 v(vbp)={vdd-0.7} v(flag)=0
.nodeset v(xcol.xc0.q)=0.11 v(xcol.xc0.qb)={vdd-0.11}
.nodeset v(xcol.xc1.q)={vdd-0.11} v(xcol.xc1.qb)=0.11
.nodeset v(xcol.xc2.q)=0.11 v(xcol.xc2.qb)={vdd-0.11}
.nodeset v(xcol.xc3.q)={vdd-0.11} v(xcol.xc3.qb)=0.11
.nodeset v(xcol.xc4.q)=0.11 v(xcol.xc4.qb)={vdd-0.11}
.nodeset v(xcol.xc5.q)={vdd-0.11} v(xcol.xc5.qb)=0.11
.nodeset v(xcol.xc6.q)=0.11 v(xcol.xc6.qb)={vdd-0.11}
.nodeset v(xcol.xc7.q)={vdd-0.11} v(xcol.xc7.qb)=0.11
.nodeset v(xcol.xc8.q)=0.11 v(xcol.xc8.qb)={vdd-0.11}
.nodeset v(xcol.xc9.q)={vdd-0.11} v(xcol.xc9.qb)=0.11
.nodeset v(xcol.xc10.q)=0.11 v(xcol.xc10.qb)={vdd-0.11}
.nodeset v(xcol.xc11.q)={vdd-0.11} v(xcol.xc11.qb)=0.11
.nodeset v(xcol.xc12.q)=0.11 v(xcol.xc12.qb)={vdd-0.11}
.nodeset v(xcol.xc13.q)={vdd-0.11} v(xcol.xc13.qb)=0.11
.nodeset v(xcol.xc14.q)=0.11 v(xcol.xc14.qb)={vdd-0.11}
.nodeset v(xcol.xc15.q)={vdd-0.11} v(xcol.xc15.qb)=0.11

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* trip level
* An output counts as tripped once it has moved 40% of the supply from its
* rest rail, where the comparator still swings steeply. On the first-cut
* sensors a tripped output rested near mid-supply in DC.
*
* leakage
* The column's own cells at zero injection, summed from the source currents
* of their 32 pull-ups (VDDV) and 32 pull-downs (VSSV) as the kit's PSP
* devices report them. The cells are the only loads on VDDV and VSSV besides
* the sensors, so nothing is added to the column. On one cell with its rails
* on sources, these sums equal the source currents to five digits.
*
* figures
* A sensor tripped at zero injection reads 0, and one not tripped by 1 uA
* reads -100. Any failed check leaves margin_pct unprinted. Each sweep opens
* its own plot, so the figure is carried between sweeps as a string.
.control
set num_threads=1

* $k[0] ends the variable name before a dot
save v(vdd) v(xcol.setn) v(xcol.setp) v(xcol.vddv) v(xcol.vssv) i(vidd) i(viss)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xcol.xc$k[0].q) v(xcol.xc$k[0].qb)
  save @n.xcol.xc$k[0].xmpul.nsg13_lv_pmos[ise] @n.xcol.xc$k[0].xmpur.nsg13_lv_pmos[ise]
  save @n.xcol.xc$k[0].xmpdl.nsg13_lv_nmos[ise] @n.xcol.xc$k[0].xmpdr.nsg13_lv_nmos[ise]
end
set failed = 0
set judged = 0

foreach side 0 1
  if $side eq 0
    dc vswd 0 217 1
    set name = vdd
    let out = v(xcol.setn)
    let rest = v(xcol.setn)[32]
    let rail = v(xcol.vddv)[32]
    let inj = i(vidd)
  else
    dc vsws 0 217 1
    set name = vss
    let out = v(vdd) - v(xcol.setp)
    let rest = v(xcol.setp)[32]
    let rail = v(xcol.vssv)[32]
    let inj = i(viss)
  end
  set state = 0
  let vsup = v(vdd)[0]
  let level = 0.6*vsup
  let points = length(out)

  * leakage at zero injection, every device counted
  let leak = 0
  let found = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $side eq 0
      let a = @n.xcol.xc$k[0].xmpul.nsg13_lv_pmos[ise]
      let leak = leak - a[32]
      let found = found + 1 + 0*a[32]
      let a = @n.xcol.xc$k[0].xmpur.nsg13_lv_pmos[ise]
      let leak = leak - a[32]
      let found = found + 1 + 0*a[32]
    else
      let a = @n.xcol.xc$k[0].xmpdl.nsg13_lv_nmos[ise]
      let leak = leak - a[32]
      let found = found + 1 + 0*a[32]
      let a = @n.xcol.xc$k[0].xmpdr.nsg13_lv_nmos[ise]
      let leak = leak - a[32]
      let found = found + 1 + 0*a[32]
    end
  end
  if found eq 32
    let leakn = leak*1e9
    echo "sensor $name: at zero injection output=$&rest V, rail=$&rail V, leakage=$&leakn nA"
  end

  * cell data, worst margin at each point
  let cells = 0*out + vsup
  foreach k 0 2 4 6 8 10 12 14
    let d = v(xcol.xc$k[0].qb) - v(xcol.xc$k[0].q)
    let cells = cells*(cells le d) + d*(d lt cells)
  end
  foreach k 1 3 5 7 9 11 13 15
    let d = v(xcol.xc$k[0].q) - v(xcol.xc$k[0].qb)
    let cells = cells*(cells le d) + d*(d lt cells)
  end

  * first tripped point from zero injection
  let first = -1
  let j = 32
  while j lt points
    if out[j] lt level
      let first = j
      break
    end
    let j = j + 1
  end
  let last = points - 1
  if first ge 0
    let last = first
  end

  * checks
  if points ne 218
    set state = 1
    set reason = "sweep incomplete"
  end
  if found ne 32
    set state = 1
    set reason = "cell device currents missing"
  end
  if leak le 0
    set state = 1
    set reason = "no leakage read"
  end
  if out[0] lt level
    set state = 1
    set reason = "pinned start not at hold"
  end
  if vecmin(cells[0,last]) lt vsup/2
    set state = 1
    set reason = "cell data lost before the trip"
  end

  * this sensor's figure
  if $state eq 0
    if first lt 0
      let m = -100
      echo "sensor $name: no trip up to 1000 nA of injection"
    else
      if first eq 32
        let itrip = 0
      else
        let itrip = inj[first - 1] + (inj[first] - inj[first - 1])*(out[first - 1] - level)/(out[first - 1] - out[first])
      end
      let m = 100*itrip/leak
      let tripn = itrip*1e9
      echo "sensor $name: trip=$&tripn nA, margin=$&m %"
    end
    if $judged eq 0
      set margin = "$&m"
    else
      if m lt $margin
        set margin = "$&m"
      end
    end
    set judged = 1
  else
    echo "sensor $name: not judged, $reason"
    set failed = 1
  end
end

if $failed eq 0
  echo "margin_pct = $margin"
else
  echo "trip: no figure, a sensor was not judged"
end
.endc
.end

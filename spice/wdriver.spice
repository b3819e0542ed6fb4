* ============================================================================
* wdriver.spice     column write driver
* ============================================================================
.subckt wdriver WEP D BL BLB VDD VSS

* data complement
XMPINV DB   D    VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNINV DB   D    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u

* pull-down stacks
* The enable device sits on the bitline side so that a change of D never
* shares charge onto a floating bitline. 1.2 um stacks pull 30 fF to ground
* in about 0.2 ns at slow_cold, well ahead of the cell flip.
XMNWBL  BL  WEP  NBL  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMNDBL  NBL DB   VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMNWBLB BLB WEP  NBLB VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMNDBLB NBLB D   VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
.ends wdriver

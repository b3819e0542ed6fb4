* ============================================================================
* precharge.spice     bitline precharge and equalise
* ============================================================================
.subckt precharge PCHB BL BLB VDD

* pull-ups
* 0.6 um restores a fully written 30 fF bitline in under 1 ns at slow_cold
XMPBL  BL   PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPBLB BLB  PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* equaliser
XMPEQ  BL   PCHB BLB VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
.ends precharge

* ============================================================================
* senseamp.spice     StrongARM sense amplifier and output latch
* ============================================================================
.subckt senseamp BL BLB SAE Q VDD VSS

* BL is the true side: Q is high when the cell node on BL stores 1.

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* tail
XMNTAIL TAIL SAE  VSS  VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.290p as=0.290p pd=2.58u ps=2.58u

* input pair
* long and wide for offset, about 7 mV sigma
XMNINL  XL   BL   TAIL VSS sg13_lv_nmos w=1.5u l=0.2u  ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMNINR  XR   BLB  TAIL VSS sg13_lv_nmos w=1.5u l=0.2u  ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u

* cross-coupled pair
XMNXL   SN   RN   XL   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMNXR   RN   SN   XR   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPXL   SN   RN   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMPXR   RN   SN   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* reset
XMPRSL  SN   SAE  VDD  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPRSR  RN   SAE  VDD  VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMPRXL  XL   SAE  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMPRXR  XR   SAE  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* SN pulls Q up directly and RN pulls it down through one inverter, so Q
* follows the latch in one or two gate delays. Between reads both are high,
* both drivers are off and the keeper holds Q.
XMPRNB  RNB  RN   VDD  VDD sg13_lv_pmos w=0.8u  l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMNRNB  RNB  RN   VSS  VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u

* Q driver
* sized for a kit buffer input plus 10 fF of routing
XMPQ    Q    SN   VDD  VDD sg13_lv_pmos w=1.2u  l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMNQ    Q    RNB  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* keeper
* long feedback devices, so either driver overrides it at a tenth of its current
XMPK1   QK   Q    VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMNK1   QK   Q    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XMPK2   Q    QK   VDD  VDD sg13_lv_pmos w=0.15u l=0.5u  ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
XMNK2   Q    QK   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u  ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u
.ends senseamp

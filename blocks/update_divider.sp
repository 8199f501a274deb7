* =============================================================================
* update_divider.sp: TSPC divide-by-32 update clock
* =============================================================================

.subckt update_divider in out vdd vss cw=0.15f

* -----------------------------------------------------------------------------
* Stage 1, fin
* -----------------------------------------------------------------------------
* Two fins carry the 3.2 GHz input at ss. Later stages run at 1.6 GHz
* and below on one fin.

* input latch, clock low
Ns1p1  x1   o1   vdd  vdd  pmos_lvt l=20n nfin=2
Ns1p2  a1   in   x1   vdd  pmos_lvt l=20n nfin=2
Ns1n1  a1   o1   vss  vss  nmos_lvt l=20n nfin=2

* precharge stage
Ns1p3  b1   in   vdd  vdd  pmos_lvt l=20n nfin=2
Ns1n2  b1   a1   y1   vss  nmos_lvt l=20n nfin=2
Ns1n3  y1   in   vss  vss  nmos_lvt l=20n nfin=2

* output stage
Ns1p4  o1   b1   vdd  vdd  pmos_lvt l=20n nfin=2
Ns1n4  o1   in   z1   vss  nmos_lvt l=20n nfin=2
Ns1n5  z1   b1   vss  vss  nmos_lvt l=20n nfin=2

* buffer, 2 fins into the next stage
Ns1p6  c1   o1   vdd  vdd  pmos_lvt l=20n nfin=2
Ns1n6  c1   o1   vss  vss  nmos_lvt l=20n nfin=2

* keepers
* Each keeper is two 80 nm single-fin devices in series, about a fifth
* of a driver. It only has to beat leakage when the input stops.
Ns1k3  kb1  o1   vdd  vdd  pmos_lvt l=80n nfin=1
Ns1k4  b1   o1   kb1  vdd  pmos_lvt l=80n nfin=1
Ns1k5  b1   o1   kc1  vss  nmos_lvt l=80n nfin=1
Ns1k6  kc1  o1   y1   vss  nmos_lvt l=80n nfin=1
Ns1k7  kd1  c1   vdd  vdd  pmos_lvt l=80n nfin=1
Ns1k8  o1   c1   kd1  vdd  pmos_lvt l=80n nfin=1
Ns1k9  o1   c1   ke1  vss  nmos_lvt l=80n nfin=1
Ns1k10 ke1  c1   vss  vss  nmos_lvt l=80n nfin=1

* -----------------------------------------------------------------------------
* Stage 2, fin/2
* -----------------------------------------------------------------------------

* input latch, clock low
Ns2p1  x2   o2   vdd  vdd  pmos_lvt l=20n nfin=1
Ns2p2  a2   c1   x2   vdd  pmos_lvt l=20n nfin=1
Ns2n1  a2   o2   vss  vss  nmos_lvt l=20n nfin=1

* precharge stage
Ns2p3  b2   c1   vdd  vdd  pmos_lvt l=20n nfin=1
Ns2n2  b2   a2   y2   vss  nmos_lvt l=20n nfin=1
Ns2n3  y2   c1   vss  vss  nmos_lvt l=20n nfin=1

* output stage
Ns2p4  o2   b2   vdd  vdd  pmos_lvt l=20n nfin=1
Ns2n4  o2   c1   z2   vss  nmos_lvt l=20n nfin=1
Ns2n5  z2   b2   vss  vss  nmos_lvt l=20n nfin=1

* buffer
Ns2p6  c2   o2   vdd  vdd  pmos_lvt l=20n nfin=1
Ns2n6  c2   o2   vss  vss  nmos_lvt l=20n nfin=1

* keepers
Ns2k3  kb2  o2   vdd  vdd  pmos_lvt l=80n nfin=1
Ns2k4  b2   o2   kb2  vdd  pmos_lvt l=80n nfin=1
Ns2k5  b2   o2   kc2  vss  nmos_lvt l=80n nfin=1
Ns2k6  kc2  o2   y2   vss  nmos_lvt l=80n nfin=1
Ns2k7  kd2  c2   vdd  vdd  pmos_lvt l=80n nfin=1
Ns2k8  o2   c2   kd2  vdd  pmos_lvt l=80n nfin=1
Ns2k9  o2   c2   ke2  vss  nmos_lvt l=80n nfin=1
Ns2k10 ke2  c2   vss  vss  nmos_lvt l=80n nfin=1

* -----------------------------------------------------------------------------
* Stage 3, fin/4
* -----------------------------------------------------------------------------

* input latch, clock low
Ns3p1  x3   o3   vdd  vdd  pmos_lvt l=20n nfin=1
Ns3p2  a3   c2   x3   vdd  pmos_lvt l=20n nfin=1
Ns3n1  a3   o3   vss  vss  nmos_lvt l=20n nfin=1

* precharge stage
Ns3p3  b3   c2   vdd  vdd  pmos_lvt l=20n nfin=1
Ns3n2  b3   a3   y3   vss  nmos_lvt l=20n nfin=1
Ns3n3  y3   c2   vss  vss  nmos_lvt l=20n nfin=1

* output stage
Ns3p4  o3   b3   vdd  vdd  pmos_lvt l=20n nfin=1
Ns3n4  o3   c2   z3   vss  nmos_lvt l=20n nfin=1
Ns3n5  z3   b3   vss  vss  nmos_lvt l=20n nfin=1

* buffer
Ns3p6  c3   o3   vdd  vdd  pmos_lvt l=20n nfin=1
Ns3n6  c3   o3   vss  vss  nmos_lvt l=20n nfin=1

* keepers
Ns3k3  kb3  o3   vdd  vdd  pmos_lvt l=80n nfin=1
Ns3k4  b3   o3   kb3  vdd  pmos_lvt l=80n nfin=1
Ns3k5  b3   o3   kc3  vss  nmos_lvt l=80n nfin=1
Ns3k6  kc3  o3   y3   vss  nmos_lvt l=80n nfin=1
Ns3k7  kd3  c3   vdd  vdd  pmos_lvt l=80n nfin=1
Ns3k8  o3   c3   kd3  vdd  pmos_lvt l=80n nfin=1
Ns3k9  o3   c3   ke3  vss  nmos_lvt l=80n nfin=1
Ns3k10 ke3  c3   vss  vss  nmos_lvt l=80n nfin=1

* -----------------------------------------------------------------------------
* Stage 4, fin/8
* -----------------------------------------------------------------------------

* input latch, clock low
Ns4p1  x4   o4   vdd  vdd  pmos_lvt l=20n nfin=1
Ns4p2  a4   c3   x4   vdd  pmos_lvt l=20n nfin=1
Ns4n1  a4   o4   vss  vss  nmos_lvt l=20n nfin=1

* precharge stage
Ns4p3  b4   c3   vdd  vdd  pmos_lvt l=20n nfin=1
Ns4n2  b4   a4   y4   vss  nmos_lvt l=20n nfin=1
Ns4n3  y4   c3   vss  vss  nmos_lvt l=20n nfin=1

* output stage
Ns4p4  o4   b4   vdd  vdd  pmos_lvt l=20n nfin=1
Ns4n4  o4   c3   z4   vss  nmos_lvt l=20n nfin=1
Ns4n5  z4   b4   vss  vss  nmos_lvt l=20n nfin=1

* buffer
Ns4p6  c4   o4   vdd  vdd  pmos_lvt l=20n nfin=1
Ns4n6  c4   o4   vss  vss  nmos_lvt l=20n nfin=1

* keepers
Ns4k3  kb4  o4   vdd  vdd  pmos_lvt l=80n nfin=1
Ns4k4  b4   o4   kb4  vdd  pmos_lvt l=80n nfin=1
Ns4k5  b4   o4   kc4  vss  nmos_lvt l=80n nfin=1
Ns4k6  kc4  o4   y4   vss  nmos_lvt l=80n nfin=1
Ns4k7  kd4  c4   vdd  vdd  pmos_lvt l=80n nfin=1
Ns4k8  o4   c4   kd4  vdd  pmos_lvt l=80n nfin=1
Ns4k9  o4   c4   ke4  vss  nmos_lvt l=80n nfin=1
Ns4k10 ke4  c4   vss  vss  nmos_lvt l=80n nfin=1

* -----------------------------------------------------------------------------
* Stage 5, fin/16
* -----------------------------------------------------------------------------

* input latch, clock low
Ns5p1  x5   o5   vdd  vdd  pmos_lvt l=20n nfin=1
Ns5p2  a5   c4   x5   vdd  pmos_lvt l=20n nfin=1
Ns5n1  a5   o5   vss  vss  nmos_lvt l=20n nfin=1

* precharge stage
Ns5p3  b5   c4   vdd  vdd  pmos_lvt l=20n nfin=1
Ns5n2  b5   a5   y5   vss  nmos_lvt l=20n nfin=1
Ns5n3  y5   c4   vss  vss  nmos_lvt l=20n nfin=1

* output stage
Ns5p4  o5   b5   vdd  vdd  pmos_lvt l=20n nfin=1
Ns5n4  o5   c4   z5   vss  nmos_lvt l=20n nfin=1
Ns5n5  z5   b5   vss  vss  nmos_lvt l=20n nfin=1

* buffer, 2 fins into 3 fF
Ns5p6  out  o5   vdd  vdd  pmos_lvt l=20n nfin=2
Ns5n6  out  o5   vss  vss  nmos_lvt l=20n nfin=2

* keepers
Ns5k3  kb5  o5   vdd  vdd  pmos_lvt l=80n nfin=1
Ns5k4  b5   o5   kb5  vdd  pmos_lvt l=80n nfin=1
Ns5k5  b5   o5   kc5  vss  nmos_lvt l=80n nfin=1
Ns5k6  kc5  o5   y5   vss  nmos_lvt l=80n nfin=1
Ns5k7  kd5  out  vdd  vdd  pmos_lvt l=80n nfin=1
Ns5k8  o5   out  kd5  vdd  pmos_lvt l=80n nfin=1
Ns5k9  o5   out  ke5  vss  nmos_lvt l=80n nfin=1
Ns5k10 ke5  out  vss  vss  nmos_lvt l=80n nfin=1

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------
Cwin   in   vss  {cw}
Cwx1   x1   vss  {cw}
Cwa1   a1   vss  {cw}
Cwb1   b1   vss  {cw}
Cwy1   y1   vss  {cw}
Cwo1   o1   vss  {cw}
Cwz1   z1   vss  {cw}
Cwkb1  kb1  vss  {cw}
Cwkc1  kc1  vss  {cw}
Cwkd1  kd1  vss  {cw}
Cwke1  ke1  vss  {cw}
Cwc1   c1   vss  {cw}
Cwx2   x2   vss  {cw}
Cwa2   a2   vss  {cw}
Cwb2   b2   vss  {cw}
Cwy2   y2   vss  {cw}
Cwo2   o2   vss  {cw}
Cwz2   z2   vss  {cw}
Cwkb2  kb2  vss  {cw}
Cwkc2  kc2  vss  {cw}
Cwkd2  kd2  vss  {cw}
Cwke2  ke2  vss  {cw}
Cwc2   c2   vss  {cw}
Cwx3   x3   vss  {cw}
Cwa3   a3   vss  {cw}
Cwb3   b3   vss  {cw}
Cwy3   y3   vss  {cw}
Cwo3   o3   vss  {cw}
Cwz3   z3   vss  {cw}
Cwkb3  kb3  vss  {cw}
Cwkc3  kc3  vss  {cw}
Cwkd3  kd3  vss  {cw}
Cwke3  ke3  vss  {cw}
Cwc3   c3   vss  {cw}
Cwx4   x4   vss  {cw}
Cwa4   a4   vss  {cw}
Cwb4   b4   vss  {cw}
Cwy4   y4   vss  {cw}
Cwo4   o4   vss  {cw}
Cwz4   z4   vss  {cw}
Cwkb4  kb4  vss  {cw}
Cwkc4  kc4  vss  {cw}
Cwkd4  kd4  vss  {cw}
Cwke4  ke4  vss  {cw}
Cwc4   c4   vss  {cw}
Cwx5   x5   vss  {cw}
Cwa5   a5   vss  {cw}
Cwb5   b5   vss  {cw}
Cwy5   y5   vss  {cw}
Cwo5   o5   vss  {cw}
Cwz5   z5   vss  {cw}
Cwkb5  kb5  vss  {cw}
Cwkc5  kc5  vss  {cw}
Cwkd5  kd5  vss  {cw}
Cwke5  ke5  vss  {cw}
Cwout  out  vss  {cw}

.ends update_divider

* =============================================================================
* azuq.sp: AZUQ quadrature clock generator top level
* =============================================================================
* Connections only. Leaf blocks come from blocks/NAME.sp through the bench.

.subckt azuq clkin out_i out_q out_ib out_qb upd_clk cmp
+ d0 d1 d2 d3 d4 d5 d6 r0 r1
+ ti0 ti1 ti2 ti3 tq0 tq1 tq2 tq3 tib0 tib1 tib2 tib3 tqb0 tqb1 tqb2 tqb3
+ en0 en1 en2 en3 park s0 s1 s2 swap vdd vss

* bias
xbias vbn vbp vdd vss bias

* clock path
xreceiver clkin rx vdd vss receiver
xbalun rx bp bn vbn vdd vss balun
xadjuster bp bn d0 d1 d2 d3 d4 d5 d6 r0 r1 ckp ckn vbn vbp vdd vss adjuster
xdivider ckp ckn ip in qp qn vbp vdd vss divider

* converters
xconv_i ip in ti0 ti1 ti2 ti3 ph_i vdd vss converter
xconv_q qp qn tq0 tq1 tq2 tq3 ph_q vdd vss converter
xconv_ib in ip tib0 tib1 tib2 tib3 ph_ib vdd vss converter
xconv_qb qn qp tqb0 tqb1 tqb2 tqb3 ph_qb vdd vss converter

* enable retiming and output gates
* Park reaches the gates directly, so it stays asynchronous.
xretimer en0 en1 en2 en3 ph_i ph_q ph_ib ph_qb ret0 ret1 ret2 ret3 vdd vss retimer
xgate_i ph_i ret0 park out_i vdd vss gate
xgate_q ph_q ret1 park out_q vdd vss gate
xgate_ib ph_ib ret2 park out_ib vdd vss gate
xgate_qb ph_qb ret3 park out_qb vdd vss gate

* update clock
* The divider loads I alone, so a dummy of its clock input loads each other
* phase.
xupdate ph_i upd_clk vdd vss update_divider
xupdate_load_q ph_q vdd vss update_load
xupdate_load_ib ph_ib vdd vss update_load
xupdate_load_qb ph_qb vdd vss update_load

* error detector
xxor ph_i ph_q x xb vdd vss xor
xxor_dummy ph_ib ph_qb x_dummy xb_dummy vdd vss xor
xavg_x x avg_x vss average tau=1.2n
xavg_xb xb avg_xb vss average tau=1.2n
xavg_i ph_i avg_i vss average tau=3n
xavg_q ph_q avg_q vss average tau=3n
xavg_ib ph_ib avg_ib vss average tau=3n
xavg_qb ph_qb avg_qb vss average tau=3n
xladder vmid vhi vlo vdd vss ladder
xmux avg_x avg_xb avg_i avg_q avg_ib avg_qb vmid vhi vlo s0 s1 s2 swap cmp_p cmp_n vdd vss mux
xcomparator upd_clk cmp_p cmp_n cmp vdd vss comparator

.ends azuq

update divider: division, current and hold
* =============================================================================
* update_divider.sp: division by 32, supply current and hold
* =============================================================================

.options method=trap

* =============================================================================
* Circuit
* =============================================================================
vsup  vdd   0     {vdd}
vamp  vdd   vdda  0
vclk  src   0     pulse(0 {vdd} 0 15p 15p 141.25p 312.5p)
Rsrc  src   in    100
xdut  in    out   vdda 0 update_divider
Cload out   0     3f

.control
set num_threads=1

* Every run starts from uic. With the input high the TSPC loops have no
* unique DC solution and the operating point fails.

* =============================================================================
* 3.2 GHz input
* =============================================================================
tran 1p 26n 0 1p uic
let tend = time[length(time) - 1]
if tend < 25.99e-9
  let aborted = run_ended_early
end
let vsup = v(vdd)[0]
let half = vsup/2
set vs = "$&vsup"
set vh = "$&half"
meas tran t2        when v(out)=$vh cross=2
meas tran t4        when v(out)=$vh cross=4
meas tran isupply   avg  i(vamp) from=t2 to=t4
meas tran qin       integ i(vclk) from=6.245n to=6.345n
let fout_mhz   = 1e-6/(t4 - t2)
let ratio      = 3200/fout_mhz
let current_ua = isupply*1e6
let cin_ff     = -qin/vsup*1e15
print fout_mhz ratio current_ua cin_ff

* =============================================================================
* 1.6 GHz input
* =============================================================================
alter @vclk[pulse] = [ 0 $vs 0 15e-12 15e-12 297.5e-12 625e-12 ]
tran 1p 52n 0 1p uic
let tend = time[length(time) - 1]
if tend < 51.99e-9
  let aborted = run_ended_early
end
meas tran t2s       when v(out)=$vh cross=2
meas tran t4s       when v(out)=$vh cross=4
meas tran isupplys  avg  i(vamp) from=t2s to=t4s
let fout_16_mhz   = 1e-6/(t4s - t2s)
let ratio_16      = 1600/fout_16_mhz
let current_16_ua = isupplys*1e6
print fout_16_mhz ratio_16 current_16_ua

* =============================================================================
* Hold
* =============================================================================
* The input runs 40 cycles at 3.2 GHz and stops high for 1 us, then runs
* 47 cycles and stops low, so that the stages hold opposite states. The
* step may grow to 5 ps during the hold, because larger steps stall the
* models at the input edges at ff. A stage output that crosses mid-supply
* during the hold is a false edge.
set edges = 0
set drift = 0
foreach count 40 47
  let start = $vs*(47 - $count)/7
  let stop = $vs - start
  set start = "$&start"
  set stop = "$&stop"
  alter @vclk[pulse] = [ $start $stop 0 15e-12 15e-12 141.25e-12 312.5e-12 $count ]
  tran 1p 1013n 0 5p uic
  let tend = time[length(time) - 1]
  if tend < 1.0129e-6
    let aborted = run_ended_early
  end
  foreach node xdut.c1 xdut.c2 xdut.c3 xdut.c4 out
    meas tran hmax max v($node) from=16n to=1013n
    meas tran hmin min v($node) from=16n to=1013n
    let count = $edges
    if hmax > $vh
      if hmin < $vh
        let count = count + 1
      end
    end
    set edges = "$&count"
    let span = (hmax - hmin)*1e3
    if span > $drift
      set drift = "$&span"
    end
    unlet hmax hmin
  end
end
let false_edges   = $edges
let hold_drift_mv = $drift
print false_edges hold_drift_mv
.endc
.end

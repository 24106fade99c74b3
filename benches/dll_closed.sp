DLL lock from the shortest delay
.include netlist/dll.spice
.include netlist/coarse_ring.spice
.param vdd=1.2
.param ten=1n
.param tstop=85n
.option rshunt=1e12

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Reference, 2.5 GHz through the input buffer
Vref ref_src 0 PULSE(0 {vdd} 0.2n 25p 25p 175p 400p)
Rref ref_src ref_in 100
Xin ref_in ref vdd vss io_buf
Xw_ref ref vss cparasitic c=6f

* Enable, vctrl is held at vdd before it
Ven en_src 0 PWL(0 0 {ten} 0 {ten+25p} {vdd})
Ren en_src en 100

* Loop under test, with the ring gates on vctrl
Xdll ref en vctrl pref pfb vdd vss dll
Xring vctrl vss cap_cmim w=13u l=13u

* Start with every ring node low
* The replica line has no clear input, so its power-up state is set here.
.ic v(xdll.xline.p0)=0 v(xdll.xline.p1)=0 v(xdll.xline.p2)=0 v(xdll.xline.p3)=0 v(xdll.xline.p4)=0
.ic v(xdll.xline.p5)=0 v(xdll.xline.p6)=0 v(xdll.xline.p7)=0 v(xdll.xline.p8)=0

.tran 0.5p {tstop}
.save v(pref) v(pfb) v(vctrl) v(en) v(xdll.vg)

.control
run
wrdata dll_taps.txt v(pref) v(pfb) v(vctrl)
wrdata dll_loop.txt v(xdll.vg)

* Pair every P0 edge with the P4 edge it launched
meas tran vhigh max v(pref)
let half = 0.5*vhigh
meas tran t_en when v(en)=$&half rise=1
let tend = time[length(time)-1]
let k = 1
let tgood = 0
let total = 0
let count = 0
while k < 1000
  meas tran tp when v(pref)=$&half rise=$&k
  if tp > tend - 0.7e-9
    break
  end
  let tq_from = tp + 0.2e-9
  meas tran tf when v(pfb)=$&half rise=1 from=$&tq_from
  let delay = tf - tp
  if abs(delay - 400e-12) > 2e-12
    let tgood = 0
  else
    if tgood = 0
      let tgood = tp
    end
  end
  if tp > tend - 20e-9
    let total = total + delay
    let count = count + 1
  end
  let k = k + 1
end
* Report no lock as 9999 ns unless the last 20 ns stay within 2 ps
let lock_ns = 9999
if tgood > 0
  if tgood < tend - 20e-9
    let lock_ns = (tgood - t_en)*1e9
  end
end
let period_error_ps = abs(total/count - 400e-12)*1e12
let vctrl_lock_v = v(vctrl)[length(v(vctrl))-1]
print lock_ns period_error_ps vctrl_lock_v
.endc
.end

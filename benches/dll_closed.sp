DLL lock from the shortest delay
.include netlist/dll.spice
.include netlist/coarse_ring.spice
.param vdd=1.2
.param ten=1n
.param tstop=101n
.csparam ten_c={ten}
.csparam tstop_c={tstop}
.csparam vdd_c={vdd}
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

* Loop under test, the rings on vctrl itself as the gate and switch capacitance of sixteen elements
Xdll ref en vctrl pref pfb vdd vss dll
Xring vctrl vss cap_cmim w=13u l=13u
Xw_ring_route vctrl vss cparasitic c=30f

* Start with every line node low
* The replica line has no clear input, so its power-up state is set here.
.ic v(xdll.xline.p0)=0 v(xdll.xline.p1)=0 v(xdll.xline.p2)=0 v(xdll.xline.p3)=0 v(xdll.xline.p4)=0
.ic v(xdll.xline.p5)=0

.tran 0.5p {tstop} 0 0.5p
.save v(pref) v(pfb) v(vctrl) v(en)

.control
* Stop every 5 ns from 25 ns after enable and end once the last 22 ns hold within 2 ps: the pulses checked
* then span at least the bench's 20 ns window, launch to launch, less the 0.7 ns held back at the end
let tcheck = ten_c + 25e-9
stop when time > $&tcheck
run
let locked = 0
while time[length(time)-1] < tstop_c - 1e-12
  let tend = time[length(time)-1]
  let half = 0.5*vdd_c
  let tfrom = tend - 22e-9
  let worst = 0
  let k = 1
  while k < 100
    meas tran tp when v(pref)=$&half rise=$&k from=$&tfrom
    let tlast = tend - 0.7e-9
    if tp > tlast
      break
    end
    let tq_from = tp + 0.2e-9
    meas tran tf when v(pfb)=$&half rise=1 from=$&tq_from
    let miss = abs(tf - tp - 400e-12)
    if miss > worst
      let worst = miss
    end
    let k = k + 1
  end
  if worst < 2e-12
    if k > 10
      let locked = 1
      break
    end
  end
  wrdata dll_taps.txt v(pref) v(pfb) v(vctrl)
  let tcheck = tend + 5e-9
  * A stop condition stays set once met, so the old one must go, or the run pauses at every point
  delete all
  stop when time > $&tcheck
  resume
end

* Write the taps for the lock figures, also after every check so that a stopped run leaves them
print locked
wrdata dll_taps.txt v(pref) v(pfb) v(vctrl)
.endc
.end

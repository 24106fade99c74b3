* One Vernier stage, lead arbiter against lead
.param lead_ps=0
.param t0=0.7n
.param tslow={t0 + 450p}
.param tfast={tslow + lead_ps * 1p}

vdd vdd 0 {vdd}

* Ring node with both tap buffers, as in the core
.subckt node a y yc vdd vss
xt1 a y vdd vss tap_buffer
xt2 a yc vdd vss tap_buffer
xwa a vss cparasitic c=2f
xwy y vss cparasitic c=3f
xwc yc vss cparasitic c=3f
.ends

* Slow node, fast node and the fast node one element later, through 100 ohm with 25 ps edges
* The pass under test follows a pass one lap earlier, in which the slow edge led by 50 ps more
vs us 0 pwl(0 0 {tslow - 450p} 0 {tslow - 425p} {vdd} {tslow - 288p} {vdd} {tslow - 263p} 0
+ {tslow} 0 {tslow + 25p} {vdd} {tslow + 162p} {vdd} {tslow + 187p} 0)
vf uf 0 pwl(0 0 {tfast - 400p} 0 {tfast - 375p} {vdd} {tfast - 250p} {vdd} {tfast - 225p} 0
+ {tfast} 0 {tfast + 25p} {vdd} {tfast + 150p} {vdd} {tfast + 175p} 0)
vn un 0 pwl(0 0 {tfast - 700p} 0 {tfast - 675p} {vdd} {tfast - 550p} {vdd} {tfast - 525p} 0
+ {tfast - 300p} 0 {tfast - 275p} {vdd} {tfast - 150p} {vdd} {tfast - 125p} 0
+ {tfast + 100p} 0 {tfast + 125p} {vdd} {tfast + 250p} {vdd} {tfast + 275p} 0)
rs us ns 100
rf uf nf 100
rn un nn 100
xns ns s sc vdd 0 node
xnf nf f fc vdd 0 node
xnn nn fn fnc vdd 0 node

* Arbiter under test, cleared by the second tap of the next fast node
xarb s f fnc lead vdd 0 lead_arbiter

* Another stage's arbiter loads fn, the counter's clock pin loads the second taps
xnext sc fn 0 leadn vdd 0 lead_arbiter
xwl lead 0 cparasitic c=5f
xwln leadn 0 cparasitic c=5f
xcs sc 0 cparasitic c=2f
xcf fc 0 cparasitic c=2f
xcn fnc 0 cparasitic c=2f

.save v(vdd) v(ns) v(nf) v(lead) v(xarb.gs) v(xarb.x) v(xarb.y)
.tran 0.5p {t0 + 900p} 0 0.5p

.option noinit
.control
set num_threads=1

* Decision point by bisection, slow lead in ps
set lo = -10
set hi = 10
set k = 0
while $k < 14
  let mid = ($lo + $hi) / 2
  set value = "$&mid"
  alterparam lead_ps = $value
  reset
  run
  meas tran vsup find v(vdd) at=10p
  let half = 0.5 * vsup
  meas tran tn when v(nf)=$&half rise=2
  let tend = tn + 300p
  meas tran vmax max v(lead) from=$&tn to=$&tend
  if vmax > half
    set lo = $value
  else
    set hi = $value
  end
  let next = $k + 1
  set k = "$&next"
end
let decision = ($lo + $hi) / 2
set decision = "$&decision"
echo "decision_lead_ps = $decision"

* Settling after the later edge, to half the supply on the winner's grant
* A grant that never comes leaves tw at zero and is counted apart.
set worst = 0
set missing = 0
foreach k -20 -5 -1 -0.2 0.2 1 5 20
  alterparam lead_ps = $k
  reset
  run
  meas tran vsup find v(vdd) at=10p
  let half = 0.5 * vsup
  meas tran ts when v(ns)=$&half rise=2
  meas tran tf when v(nf)=$&half rise=2
  let later = ts
  if tf > ts
    let later = tf
  end
  let tw = 0
  if $k < 0
    meas tran tw when v(lead)=$&half rise=1 td=$&later
  else
    meas tran tw when v(xarb.gs)=$&half rise=1 td=$&later
  end
  if tw > later
    let settle = (tw - later) * 1e12
    echo "stage: slow lead $k ps, settled $&settle ps after the later edge"
    if settle > $worst
      set worst = "$&settle"
    end
  else
    echo "stage: slow lead $k ps, no grant before the end of the run"
    let more = $missing + 1
    set missing = "$&more"
  end
end
echo "settle_ps = $worst"
echo "no_grant_runs = $missing"

* Both sides of the decision point
foreach side -0.02 0.02
  let probe = $decision + $side
  set value = "$&probe"
  alterparam lead_ps = $value
  reset
  run
  meas tran vsup find v(vdd) at=10p
  let half = 0.5 * vsup
  meas tran ts when v(ns)=$&half rise=2
  meas tran tf when v(nf)=$&half rise=2
  let later = ts
  if tf > ts
    let later = tf
  end
  let tend = later + 250p
  meas tran vl max v(lead) from=$&later to=$&tend
  meas tran vg max v(xarb.gs) from=$&later to=$&tend
  echo "stage: slow lead $value ps, within 250 ps of the later edge lead reached $&vl V and the slow grant $&vg V"
end
.endc
.end

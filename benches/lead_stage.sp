* One Vernier stage, lead flag and lead sampler against lead
.param lead_ps=0

.subckt tap node y vdd vss
xb node y vdd vss tap_buffer
xwn node vss cparasitic c=10f
xwy y vss cparasitic c=10f
.ends

vdd vdd 0 {vdd}

* Slow and fast ring nodes through 100 ohm with 25 ps edges
vs us 0 pulse(0 {vdd} 587.5p 25p 25p 137.5p 450p)
vf uf 0 pulse(0 {vdd} {187.5p+lead_ps*1p} 25p 25p 125p 400p)
rs us ns 100
rf uf nf 100
xts ns s vdd 0 tap
xtf nf f vdd 0 tap

xflag s f flag vdd 0 lead_flag
xgate f clk vdd 0 lead_gate
xsamp flag clk lead leadb vdd 0 sa_dff

* Counter load and wires
xwf flag 0 cparasitic c=3f
xwc clk 0 cparasitic c=3f
xwl lead 0 cparasitic c=5f
xwlb leadb 0 cparasitic c=5f
xl lead 0 vdd lq lqb vdd 0 tspc_dff
xlb leadb 0 vdd lbq lbqb vdd 0 tspc_dff

.ic v(xflag.xb)={vdd} v(lead)=0 v(leadb)={vdd}
.save v(s) v(f) v(flag) v(clk) v(lead) v(vdd)
.tran 0.5p 1.2n 0 0.5p

.option noinit
.control
set num_threads=1

* Set path, gate and flag edge at a 40 ps lead
alterparam lead_ps = 40
reset
run
meas tran ts when v(s)=0.6 rise=1
meas tran tf when v(f)=0.6 rise=2
meas tran tg when v(flag)=0.6 rise=1 td=0.55n
meas tran tc when v(clk)=0.6 rise=2
meas tran vsup find v(vdd) at=0.5n
let v10 = 0.1 * vsup
let v90 = 0.9 * vsup
meas tran tg10 when v(flag)=$&v10 rise=1 td=0.55n
meas tran tg90 when v(flag)=$&v90 rise=1 td=0.55n
meas tran tclr when v(flag)=0.6 fall=1 td=0.6n
let set_path_ps = (tg - ts) * 1e12
let gate_ps = (tc - tf) * 1e12
let flag_rise_ps = (tg90 - tg10) * 1e12
let clear_ps = (tclr - tf) * 1e12
echo "stage: set path, gate and flag edge"
echo "set_path_ps = $&set_path_ps"
echo "gate_ps = $&gate_ps"
echo "flag_rise_ps = $&flag_rise_ps"
echo "clear_after_fast_ps = $&clear_ps"

* Decision and clock to q against lead
set first = 99
set c20 = 999
foreach k -20 -16 -12 -10 -8 -6 -4 -2 0 2 4 6 8 10 12 16 20 30 40
  alterparam lead_ps = $k
  reset
  run
  meas tran tc when v(clk)=0.6 rise=2
  meas tran lv find v(lead) at=1.18n
  let took = lv gt 0.6
  if took
    meas tran tl when v(lead)=0.6 rise=1 td=0.6n
    let c2q = (tl - tc) * 1e12
    echo "stage: lead $k ps, read 1, clock to lead $&c2q ps"
    if $k eq 20
      set c20 = "$&c2q"
    end
    if $first eq 99
      set first = $k
    end
  else
    echo "stage: lead $k ps, read 0"
  end
end
echo "decision_lead_ps = $first"
echo "clock_to_lead_ps_at_20 = $c20"
.endc
.end

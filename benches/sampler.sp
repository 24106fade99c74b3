* Strong-arm sampler, clock to q against separation
.param sep_ps=10 up=1
.param tclk=600p
.param td={tclk - sep_ps*1p}

vdd vdd 0 {vdd}

* Clock and data through 100 ohm with 25 ps edges
vclk uclk 0 pulse(0 {vdd} 187.5p 25p 25p 175p 400p)
rclk uclk clk 100
vd ud 0 pwl(0 {vdd*(1-up)} {td-12.5p} {vdd*(1-up)} {td+12.5p} {vdd*up})
rd ud d 100

xdut d clk q qb vdd 0 sa_dff

* Select stack gate, bridge and wire on each output
xlq q clk_hold vdd lq lqb vdd 0 tspc_dff
xlqb qb clk_hold vdd lqbq lqbqb vdd 0 tspc_dff
vhold clk_hold 0 0
xsq 0 q 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xsqb 0 qb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xwq q 0 cparasitic c=5f
xwqb qb 0 cparasitic c=5f
xwd d 0 cparasitic c=5f
xwc clk 0 cparasitic c=5f

.save v(clk) v(d) v(q)
.tran 0.5p 0.9n 0 0.5p

.option noinit
.control
set num_threads=1

* Clock to q at the named separations
foreach dir 1 0
  foreach s 1 3 10 30
    alterparam up = $dir
    alterparam sep_ps = $s
    reset
    run
    meas tran tclk when v(clk)=0.6 rise=2
    meas tran qend find v(q) at=0.88n
    let right = (qend gt 0.6) eq $dir
    if right
      if $dir eq 1
        meas tran tq when v(q)=0.6 rise=1 td=0.55n
      else
        meas tran tq when v(q)=0.6 fall=1 td=0.55n
      end
      let c2q = (tq - tclk) * 1e12
    else
      let c2q = 999
    end
    if $dir eq 1
      echo "sampler: rising d, separation $s ps"
      echo "clk_to_q_ps_rise_$s = $&c2q"
      echo "right_rise_$s = $&right"
    else
      echo "sampler: falling d, separation $s ps"
      echo "clk_to_q_ps_fall_$s = $&c2q"
      echo "right_fall_$s = $&right"
    end
  end
end

* Sampling instant, where the decision flips
foreach dir 1 0
  set first = 99
  foreach k -16 -14 -12 -10 -8 -6 -4 -2 0 2 4 6 8 10 12 14 16
    alterparam up = $dir
    alterparam sep_ps = $k
    reset
    run
    meas tran qend find v(q) at=0.88n
    let took = (qend gt 0.6) eq $dir
    if took
      if $first eq 99
        set first = $k
      end
    end
  end
  let instant = 1 - $first
  if $dir eq 1
    echo "sample_instant_rise_ps = $&instant"
  else
    echo "sample_instant_fall_ps = $&instant"
  end
end
.endc
.end

* frequency search for the divider chain, included by the div_sweep_ decks

.include benches/div_chain.inc
.csparam supply={vdd}

.control
set num_threads=1
let vdd_value = supply
let vh = vdd_value/2
let best = 0
let f_next = f_start
let lo = f_start
let hi = f_limit
let iteration = 0

while iteration lt iterations
  if search_up eq 1
    let f = f_next
  else
    let f = f_start - iteration*f_step
  end
  let period = 1/f
  let edge = 25p*6.4e9/f
  let width = period/2 - edge
  let release = 0.2n + 2.75*period
  let release_end = release + 20p
  let tstep = period/50
  let tstop = 0.2n + 140*period
  alter @vclock[pulse] = [ 0 $&vdd_value 0.2n $&edge $&edge $&width $&period ]
  alter @vreset[pwl] = [ 0 0 $&release 0 $&release_end $&vdd_value ]
  tran $&tstep $&tstop

  * exact count of input edges over whole fb cycles
  let divides = 0
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(fb)=$&vh rise=2
  meas tran t_stop when v(fb)=$&vh rise=last
  if (t_start gt 0) & (t_stop gt t_start)
    let n = length(time)
    let window = (time ge t_start) & (time lt t_stop)
    let above = v(clk) gt vh
    let rising = (above[1,n-1] gt above[0,n-2]) & window[1,n-1]
    let n_clk = floor(mean(rising)*length(rising) + 0.5)
    let above = v(fb) gt vh
    let rising = (above[1,n-1] gt above[0,n-2]) & window[1,n-1]
    let n_fb = floor(mean(rising)*length(rising) + 0.5)
    let fb_low = vecmin(v(fb)*window + vdd_value*(1 - window))
    let fb_high = vecmax(v(fb)*window)
    if (n_fb ge 2) & (n_clk eq 32*n_fb) & (fb_low lt 0.1*vdd_value) & (fb_high gt 0.9*vdd_value)
      let divides = 1
    end
    echo "point $&f $&n_clk $&n_fb $&divides"
  else
    echo "point $&f no fb edges"
  end

  * bisect upwards, or step down until the chain fails
  if search_up eq 1
    if divides eq 1
      let lo = f
      let best = f
    else
      let hi = f
    end
    let f_next = (lo + hi)/2
  else
    if divides eq 0
      break
    end
    let best = f
  end
  let iteration = iteration + 1
  destroy tran1
end

if best eq 0
  echo "the chain failed at the first point"
  quit 1
end
let f_divided_ghz = best/1e9
print f_divided_ghz
.endc

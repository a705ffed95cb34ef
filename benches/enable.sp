uwb_lna enable bench: turn-on time of the 4 GHz gain after the EN edge and after a supply ramp
* Bench elements only: the 50 ohm port through the 0.5 nH bond wire, the 20 fF load, the
* supply and the EN source. The port carries a 1 mV 4 GHz tone for the transients, and the
* gain is the transducer gain 2 V(out)/V(emf) as in the S-parameter bench.
* The .op and .ac take the sources' dc values (EN high). The first transient steps EN at
* 10 ns with VDD steady, the second ramps VDD from 0 in 100 ns with EN tied to it.
* The wells are read on the block's own nets X, BN and BP, which signoff's extraction keeps
* under the schematic's names. A netlist without them stops the run with ngspice's error.
VDD vdd 0 dc {vdd} pwl(0 {vdd} 300n {vdd})
VEN en 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
Vemf emf 0 dc 0 ac 1 sin(0 1m 4g)
Rs emf port 50
Lp port rfin 0.5n
Xdut rfin out en vdd 0 uwb_lna
CL out 0 20f

.control
op
* i_core_ua: all that the block draws from VDD, stack and bias included
let i_core_ua = -i(VDD)*1e6
print i_core_ua
let supply = v(vdd)
set supply = "$&supply"
* the stack's settled drop across its load, from VDD to OUT
let drop_on = v(vdd) - v(out)
set drop_on = "$&drop_on"

* settled gain
ac lin 1 4g 4g
let g_ac = mag(2*v(out)/v(emf))
set g_ac = "$&g_ac"
if g_ac gt 0
  let g_ac_db = db(g_ac)
  print g_ac_db
else
  echo enable: the .ac gain at 4 GHz is zero
end

* Both transients are read the same way. The envelope is the half swing of v(out) over
* each 250 ps period of the tone, after the period's straight-line drift is taken out so
* that the bias settling does not count as RF. A period whose gain lies outside the .ac
* gain +/- 1 dB is out of band. One value stands for a whole period, so t_on runs from
* the edge to the end of the period after the last one out of band. 25 points a period
* go with the 10 ps step.
foreach run 1 2
  if $run eq 2
    alter @vdd[pwl] = [ 0 0 100n $supply ]
    alter @ven[pwl] = [ 0 0 100n $supply ]
    set figure = t_on_vdd_ramp_ns
    set label = "enable on the supply ramp"
    set start = 0
  else
    set figure = t_on_ns
    set label = "enable"
    set start = 10n
  end

  tran 10p 300n 0 10p
  let reached = vecmax(time)
  set reached = "$&reached"
  linearize v(out) v(emf) v(vdd) v(xdut.x) v(xdut.bn) v(xdut.bp)

  * envelope per period
  let points = 25
  let periods = floor((length(time) - 1)/points)
  let slope = vector(points + 1)/points
  let envelope = vector(periods)
  let k = 0
  while k lt periods
    let slice = v(out)[k*points, (k + 1)*points]
    let flat = slice - (slice[points] - slice[0])*slope
    let envelope[k] = (vecmax(flat) - vecmin(flat))/2
    let k = k + 1
  end
  let tone = (vecmax(v(emf)) - vecmin(v(emf)))/2
  let gain = 2*envelope/tone

  * band against the .ac gain
  let low = $g_ac*10^(-1/20)
  let high = $g_ac*10^(1/20)
  let outside = (gain lt low) | (gain gt high)
  let index = vector(periods)
  let edge = $start/250p
  let last = vecmax(outside*(index + 1))
  let entered = vecmax((1 - outside)*(index ge edge))
  let seen = (last ge edge) & (last gt 0)

  * verdict
  if $g_ac le 0
    echo $label: no band without an .ac gain
  else
    if $reached lt 299.9n
      echo $label: the transient stopped before 300 ns
    else
      if entered eq 0
        echo $label: the gain never settles within 1 dB of the .ac gain
      else
        if last ge periods
          echo $label: the gain is outside 1 dB of the .ac gain at the end of the run
        else
          if seen eq 0
            echo $label: the gain is within 1 dB of the .ac gain before the edge
          else
            let $figure = ((last + 1)*250p - $start)*1e9
            print $figure
            if $run eq 1
              let at = (last + 1)*points
              let well_n_at_t_on_mv = (v(xdut.bn)[at] - v(xdut.x)[at])*1e3
              let well_p_at_t_on_mv = (v(xdut.x)[at] - v(xdut.bp)[at])*1e3
              print well_n_at_t_on_mv well_p_at_t_on_mv
            end
          end
        end
      end
    end
  end

  * Forward bias of each well while the stack is off on the ramp, that is before the drop
  * across its load first reaches 10% of the settled drop. The supply current would not do,
  * because it passes 10% while the generator charges the gates' decoupling, before the stack
  * conducts.
  if $run eq 2
    let drop = v(vdd) - v(out)
    let step = vector(length(time))
    let on = drop ge 0.1*$drop_on
    let first = vecmin(on*step + (1 - on)*length(time))
    let forward_n = (v(xdut.bn) - v(xdut.x))*1e3
    let forward_p = (v(xdut.x) - v(xdut.bp))*1e3
    if $drop_on le 0
      echo $label: the stack draws nothing when settled, so it has no off state to read
    else
      if first ge length(time)
        echo $label: the stack never reaches 10% of its settled current
      else
        if first eq 0
          echo $label: the stack draws 10% of its settled current from the start
        else
          let well_n_off_max_mv = vecmax(forward_n[0, first - 1])
          let well_p_off_max_mv = vecmax(forward_p[0, first - 1])
          print well_n_off_max_mv well_p_off_max_mv
        end
      end
    end
  end
end
.endc
.end

* ACCESS TIME
* Word line (RWL_N falling) to Q crossing VDD/2, for a Q0 that rises and a Q1 that falls; the
* slower of the two is the figure. It is printed only after a right read: DONE high and no error
* flag at tstop, and both Q crossings after the word line's. After a wrong read the deck prints no
* t_access_ns at all, so access_fast fails with no figure; benches/errors.inc still prints errors.
* The deck sets tstop and vhalf, saves v(e0) to v(e15) and v(done), and gives the transient as a
* .tran card. This block runs it, and ends ngspice after its checks so that batch mode does not run
* the deck again, so it is the deck's only .control block and its include comes last.
.csparam access_tstop={tstop}
.csparam access_vhalf={vhalf}
.control
run
let t_wordline = -1
let t_rise = -1
let t_fall = -1
meas tran t_wordline when v(rwl_probe)=$&access_vhalf fall=last
meas tran t_rise when v(q_rise)=$&access_vhalf rise=last
meas tran t_fall when v(q_fall)=$&access_vhalf fall=last

* The checker's flags at the first sample from tstop on
let access_n = length(time)
let access_index = vector(access_n)
let access_k = vecmin(access_index + access_n*(1 - (time ge access_tstop)))
let access_right = 0
if access_k < access_n
  let access_flag = v(done)
  if access_flag[access_k] > 0.5
    let access_right = 1
  end
  let access_c = 0
  while access_c < 16
    let access_flag = v(e{$&access_c})
    if access_flag[access_k] > 0.5
      let access_right = 0
    end
    let access_c = access_c + 1
  end
end

if access_right > 0.5
  if t_wordline > 0
    if t_rise > t_wordline
      if t_fall > t_wordline
        let t_access_ns = (t_rise - t_wordline)*1e9
        if t_fall > t_rise
          let t_access_ns = (t_fall - t_wordline)*1e9
        end
        print t_access_ns
      end
    end
  end
end
quit
.endc

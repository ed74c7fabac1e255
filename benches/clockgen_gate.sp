clockgen stop and release by PUMP_OFF at offsets from the rising CLK_EXT edge
.param tclk=20u cwire=5f offset=0.3u
.param t_stop={95u + 2 * offset} t_release={190u + offset}

Xdut clk_ext pump_off ckp ckn ckbp ckbn vinc 0 clockgen

Vinc vinc 0 pwl(0 0 1u 0 2u {vdd})
Vclk clk_ext 0 pulse(0 {vdd} 10u 20n 20n {tclk / 2 - 20n} {tclk})

* PUMP_OFF swings 0 to 0.5 V in the monitor's domain
Voff pump_off 0 pwl(0 0 {t_stop} 0 {t_stop + 100n} 0.5 {t_release} 0.5 {t_release + 100n} 0)

* one minimal gate-tied-bulk inverter and 5 fF per phase, far lighter than the driver's input, with the
* inverters on a supply of their own so that I(VINC) is the clock path's
Vload vload 0 {vdd}
Xckp ckp ckp_load vload 0 gtb_inv
Xckn ckn ckn_load vload 0 gtb_inv
Xckbp ckbp ckbp_load vload 0 gtb_inv
Xckbn ckbn ckbn_load vload 0 gtb_inv
Cckp ckp 0 {cwire}
Cckn ckn 0 {cwire}
Cckbp ckbp 0 {cwire}
Cckbn ckbn 0 {cwire}

.control
set noaskquit
set offsets = ( 0u 0.3u 3u 9.7u 10u 10.3u 19u 19.7u )
let runs = 8

let stop_us = 0
let held_wrong = 0
let restart_us = 0
let switched_us = 0
let release_edges_min = 1e9
let release_edges_max = 0
let next_us = 1e9
let gap_min_us = 1e9

let r = 1
while r <= runs
  alterparam offset = $offsets[$&r]
  reset
  tran 10n 280u 0 10n uic

  let half = vecmax(v(vinc)) / 2
  let n = length(time)
  meas tran t_stopped when v(pump_off)=0.25 rise=1
  meas tran t_released when v(pump_off)=0.25 fall=1

  * stop: the last output edge while PUMP_OFF is high comes within one CLK_EXT period
  let t_last = t_stopped
  foreach out ckp ckn ckbp ckbn
    let above = v($out) gt half
    let flips = (above[1,n-1] ne above[0,n-2]) and (time[1,n-1] gt t_stopped) and (time[1,n-1] lt t_released)
    let t_flip = vecmax(flips * time[1,n-1])
    if t_flip > t_last
      let t_last = t_flip
    end
  end
  if (t_last - t_stopped) * 1e6 > stop_us
    let stop_us = (t_last - t_stopped) * 1e6
  end

  * held state: plate CK high and plate CKB low
  let t_held = t_released - 1u
  meas tran ckp_held find v(ckp) at=$&t_held
  meas tran ckn_held find v(ckn) at=$&t_held
  meas tran ckbp_held find v(ckbp) at=$&t_held
  meas tran ckbn_held find v(ckbn) at=$&t_held
  if (ckp_held > half) or (ckn_held > half) or (ckbp_held < half) or (ckbn_held < half)
    let held_wrong = held_wrong + 1
  end

  * release: the first edge of each output, and every edge in the next 10 us
  let t_first = 1
  let t_all = 0
  foreach out ckp ckn ckbp ckbn
    meas tran t_edge when v($out)=$&half cross=1 td=$&t_released
    if t_edge < t_first
      let t_first = t_edge
    end
    if t_edge > t_all
      let t_all = t_edge
    end
    let above = v($out) gt half
    let early = (time[1,n-1] gt t_released) and (time[1,n-1] lt t_released + 10u)
    let edges = mean(early and (above[1,n-1] ne above[0,n-2])) * (n - 1)
    if edges < release_edges_min
      let release_edges_min = edges
    end
    if edges > release_edges_max
      let release_edges_max = edges
    end
    meas tran t_next when v($out)=$&half cross=2 td=$&t_released
    if (t_next - t_released) * 1e6 < next_us
      let next_us = (t_next - t_released) * 1e6
    end
  end
  if (t_first - t_released) * 1e6 > restart_us
    let restart_us = (t_first - t_released) * 1e6
  end
  if (t_all - t_released) * 1e6 > switched_us
    let switched_us = (t_all - t_released) * 1e6
  end

  * break-before-make at every edge of the run, stop and release included
  set froms = ( ckn ckp ckbn ckbp )
  set from_rises = ( 0 1 0 1 )
  set tos = ( ckp ckn ckbp ckbn )
  set to_dirs = ( fall rise fall rise )
  let j = 1
  while j <= 4
    set from = $froms[$&j]
    let rising = $from_rises[$&j]
    let above = v($from) gt half
    let late = (time[1,n-1] gt 20u) and (time[1,n-1] lt 270u)
    let count = mean(late and (above[1,n-1] ne above[0,n-2]) and (above[1,n-1] eq rising)) * (n - 1)
    set from_dir = fall
    if rising > 0
      set from_dir = rise
    end
    set to = $tos[$&j]
    set to_dir = $to_dirs[$&j]
    let k = 1
    while k <= count
      meas tran t_from_edge when v($from)=$&half $from_dir=$&k td=20u
      let t_search = t_from_edge - 5u
      meas tran t_to_edge when v($to)=$&half $to_dir=1 td=$&t_search
      if (t_to_edge - t_from_edge) * 1e6 < gap_min_us
        let gap_min_us = (t_to_edge - t_from_edge) * 1e6
      end
      let k = k + 1
    end
    let j = j + 1
  end

  let r = r + 1
end

print stop_us held_wrong restart_us switched_us release_edges_min release_edges_max next_us gap_min_us
.endc

.end

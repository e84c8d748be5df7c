* slow ramp bench

* supply ramp and load, set for each case below
Vin vin 0 PWL(0 0 10m 2.7)
Rload vout 0 1.5meg

* Hold clk and fire low. While ready is low the drivers ignore them, and this
* bench has no loop to start cycles once ready rises.
Xdrv vin vout 0 0 0 rdyhv g1 g2 g3 g4 g5 g6 g7 drivers
Xps vin vout 0 g1 g2 g3 g4 g5 g6 g7 rdyhv rdy power_stage

.control
set num_threads=1
save v(vin) v(vout) v(rdyhv)

* Stop each run where ready_hv rises, or 2 ms after the ramp ends. Nothing
* switches before ready, so a 10 us step is enough.
stop when v(rdyhv) > 1.2
let worst_peak = 0
let worst_margin = 9
foreach vend 2.7 3.3
  foreach load 1 0
    echo "slow_ramp: vin to $vend V in 10 ms, load $load uA"
    alter @vin[pwl] = [ 0 0 0.01 $vend ]
    if $load eq 0
      alter rload = 1e12
    else
      alter rload = 1.5meg
    end
    tran 10u 12m 0 10u

    * Take the peak up to the stop, and ready_hv's rise at the last point
    let last = length(time) - 1
    let up = v(rdyhv)[last] gt 1.2
    let peak = vecmax(v(vout))
    let ready_ms = up*time[last]*1e3 + 99*(1 - up)
    let ready_vin = up*v(vin)[last] + 99*(1 - up)
    let margin = up*(v(vin)[last] - 1.5*v(vout)[last] - 0.3) - 9*(1 - up)
    let worst_peak = max(worst_peak, peak)
    let worst_margin = min(worst_margin, margin)
    if $vend eq 2.7
      if $load eq 1
        echo "vout_peak_2v7_1u_v = $&peak"
        echo "ready_2v7_1u_ms = $&ready_ms"
        echo "ready_vin_2v7_1u_v = $&ready_vin"
      else
        echo "vout_peak_2v7_0u_v = $&peak"
        echo "ready_2v7_0u_ms = $&ready_ms"
        echo "ready_vin_2v7_0u_v = $&ready_vin"
      end
    else
      if $load eq 1
        echo "vout_peak_3v3_1u_v = $&peak"
        echo "ready_3v3_1u_ms = $&ready_ms"
        echo "ready_vin_3v3_1u_v = $&ready_vin"
      else
        echo "vout_peak_3v3_0u_v = $&peak"
        echo "ready_3v3_0u_ms = $&ready_ms"
        echo "ready_vin_3v3_0u_v = $&ready_vin"
      end
    end
    destroy
  end
end

* highest output and smallest input margin at ready, over the four cases
echo "vout_peak_v = $&worst_peak"
echo "ready_margin_v = $&worst_margin"
.endc
.end

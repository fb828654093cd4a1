set num_threads=1

* SWEEP
* The stop is the first point of the log grid at or above 40 GHz, so the whole band is covered.
set start_hz = 1e8
set top_hz = 40e9
set decade_points = "$&per_decade"
let steps = ceil($decade_points * log10($top_hz / $start_hz))
let count = steps + 1
let stop = $start_hz * 10^(steps / $decade_points)
set points = "$&count"
set stop_hz = "$&stop"

* BIAS CASES
set offsets = ( 0 0.15 0.3 )
set force_siemens = 1e3

* QUIESCENT BIAS, VBIAS OPEN
op
let quiescent = v(vbias)
set quiescent_v = "$&quiescent"

echo start_hz $start_hz top_hz $top_hz per_decade $decade_points points $points quiescent_v $quiescent_v > runs.txt
echo run supply_h offset_v vbias_v >> runs.txt

* RUNS
* Every plot is destroyed before a run, so a voided sp leaves no s_ vectors for write to find.
* The forced value passes through $&, which keeps six significant digits, so each run's own
* operating point is written out and the post script holds it against the target.
set n = 0
foreach supply_h 0.5e-9 0
  foreach offset $offsets
    destroy all
    let count = $n + 1
    set n = "$&count"
    let target = $quiescent_v + $offset
    alterparam supply_h = $supply_h
    alterparam vforce = $&target
    if $offset = 0
      alterparam gforce = 0
    else
      alterparam gforce = $force_siemens
    end
    reset
    op
    let bias = v(vbias)
    set vbias_v = "$&bias"
    echo $n $supply_h $offset $vbias_v >> runs.txt
    sp dec $decade_points $start_hz $stop_hz
    write sp_{$n}.raw s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
  end
end
echo end $n >> runs.txt

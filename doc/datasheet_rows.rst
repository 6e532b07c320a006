.. Written by scripts/datasheet_table.py from a whole sign-off run; do not edit.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 12 10 12

   * - Row
     - Limit
     - Corner
     - Value
     - Margin
     - View
   * - mean regulated output, 1 MOhm and 100 pF, typical corner
     - 4.85 to 5.15 V
     - tt
     - 4.99 V
     - 0.14 V
     - every block extracted
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - tt
     - 4.99 V
     - 0.14 V
     - every block extracted
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - slow_cold
     - 4.988 V
     - 0.138 V
     - every block extracted
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - fast_hot
     - 4.993 V
     - 0.143 V
     - every block extracted
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 1
     - 4.978 V
     - 0.128 V
     - every block extracted
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 2
     - 4.996 V
     - 0.146 V
     - every block extracted
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 3
     - 4.993 V
     - 0.143 V
     - every block extracted
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 4
     - 4.986 V
     - 0.136 V
     - every block extracted
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 5
     - 5.011 V
     - 0.139 V
     - every block extracted
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 6
     - 4.979 V
     - 0.129 V
     - every block extracted
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 7
     - 4.983 V
     - 0.133 V
     - every block extracted
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 8
     - 5.002 V
     - 0.148 V
     - every block extracted
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 9
     - 4.989 V
     - 0.139 V
     - every block extracted
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 10
     - 4.987 V
     - 0.137 V
     - every block extracted
   * - power conversion efficiency at 5 uA load
     - at least 35 %
     - tt
     - 55.06 %
     - 20.1 %
     - every block extracted
   * - power conversion efficiency at 5 uA load
     - at least 35 %
     - slow_cold
     - 61.04 %
     - 26 %
     - every block extracted
   * - power conversion efficiency at 5 uA load
     - at least 35 %
     - fast_hot
     - 41.51 %
     - 6.51 %
     - every block extracted
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - tt
     - 95.97 mV
     - 54 mV
     - every block extracted
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - slow_cold
     - 103.7 mV
     - 46.3 mV
     - every block extracted
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - fast_hot
     - 105.4 mV
     - 44.6 mV
     - every block extracted
   * - supply current at 5 uA load
     - at most 60 uA
     - tt
     - 24.69 uA
     - 35.3 uA
     - every block extracted
   * - power conversion efficiency at 5 uA load, stretch
     - at least 55 %, stretch
     - tt
     - 55.06 %
     - 0.0554 %
     - every block extracted
   * - enable to within 2% of the final output, reservoir from 0 V
     - at most 100 us
     - slow_cold
     - 39.26 us
     - 60.7 us
     - every block extracted
   * - least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up and steady state
     - at least 0 V
     - tt
     - 0.2111 V
     - 0.211 V
     - every block extracted
   * - least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up and steady state
     - at least 0 V
     - slow_cold
     - 0.3374 V
     - 0.337 V
     - every block extracted
   * - least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up and steady state
     - at least 0 V
     - fast_hot
     - 0.04493 V
     - 0.0449 V
     - every block extracted
   * - mean output change from no load to 10 uA
     - at most 2 %
     - tt
     - 0.6842 %
     - 1.32 %
     - every block extracted
   * - mean output change from no load to 10 uA
     - at most 2 %
     - slow_cold
     - 0.8794 %
     - 1.12 %
     - every block extracted
   * - mean output change from no load to 10 uA
     - at most 2 %
     - fast_hot
     - 0.5925 %
     - 1.41 %
     - every block extracted
   * - supply current with no load, stretch
     - at most 5 uA, stretch
     - tt
     - 2.344 uA
     - 2.66 uA
     - every block extracted
   * - supply current with no load, stretch
     - at most 5 uA, stretch
     - slow_cold
     - 1.952 uA
     - 3.05 uA
     - every block extracted
   * - supply current with no load, stretch
     - at most 5 uA, stretch
     - fast_hot
     - 7.195 uA
     - -2.2 uA
     - every block extracted
   * - model against transistors, unregulated output at 1 MOhm, skipping disabled
     - at most 2 %
     - tt
     - 0.9351 %
     - 1.06 %
     - model and every block extracted
   * - model against transistors, unregulated output at 1 MOhm, skipping disabled
     - at most 2 %
     - slow_cold
     - 1.696 %
     - 0.304 %
     - model and every block extracted
   * - model against transistors, unregulated output at 1 MOhm, skipping disabled
     - at most 2 %
     - fast_hot
     - 1.071 %
     - 0.929 %
     - model and every block extracted
   * - the model's regulated mean output, from the same corner's block runs
     - 4.85 to 5.15 V
     - tt
     - 5.019 V
     - 0.131 V
     - every block extracted
   * - the model's regulated mean output, from the same corner's block runs
     - 4.85 to 5.15 V
     - slow_cold
     - 5.035 V
     - 0.115 V
     - every block extracted
   * - the model's regulated mean output, from the same corner's block runs
     - 4.85 to 5.15 V
     - fast_hot
     - 5.024 V
     - 0.126 V
     - every block extracted
   * - gated clock toggles that differ in count from those of the REQ pattern
     - at most 0 toggles
     - tt
     - 0 toggles
     - 0 toggles
     - every block extracted
   * - gated clock toggles that differ in count from those of the REQ pattern
     - at most 0 toggles
     - slow_cold
     - 0 toggles
     - 0 toggles
     - every block extracted
   * - gated clock toggles that differ in count from those of the REQ pattern
     - at most 0 toggles
     - fast_hot
     - 0 toggles
     - 0 toggles
     - every block extracted
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - weak
     - 4.98 V
     - 0.13 V
     - every block extracted
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - hot_mim_high
     - 5 V
     - 0.15 V
     - every block extracted
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - cold_mim_high
     - 4.999 V
     - 0.149 V
     - every block extracted
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - hot_low_supply
     - 4.982 V
     - 0.132 V
     - every block extracted
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - weak
     - 97.63 mV
     - 52.4 mV
     - every block extracted
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - hot_mim_high
     - 116.4 mV
     - 33.6 mV
     - every block extracted
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - cold_mim_high
     - 104.6 mV
     - 45.4 mV
     - every block extracted
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - hot_low_supply
     - 106.8 mV
     - 43.2 mV
     - every block extracted
   * - mean output change from no load to 10 uA
     - at most 2 %
     - weak
     - 0.7869 %
     - 1.21 %
     - every block extracted
   * - mean output of one stage over its VDD input, 5 uA load
     - at least 1.6 VDD
     - tt
     - 1.74 VDD
     - 0.14 VDD
     - extracted
   * - mean output of one stage over its VDD input, 5 uA load
     - at least 1.6 VDD
     - slow_cold
     - 1.788 VDD
     - 0.188 VDD
     - extracted
   * - mean output of one stage over its VDD input, 5 uA load
     - at least 1.6 VDD
     - fast_hot
     - 1.69 VDD
     - 0.0899 VDD
     - extracted
   * - release after a 2 mV step on a 12 mV/us ramp at the tap
     - at most 400 ns
     - tt
     - 303.1 ns
     - 96.9 ns
     - extracted
   * - release after a 2 mV step on a 12 mV/us ramp at the tap
     - at most 400 ns
     - slow_cold
     - 349.1 ns
     - 50.9 ns
     - extracted
   * - release after a 2 mV step on a 12 mV/us ramp at the tap
     - at most 400 ns
     - fast_hot
     - 261.1 ns
     - 139 ns
     - extracted
   * - largest tap error, scaled to the output, through a 45 us ramp from 0 to 5 V, against 5 V
     - at most 1 %
     - tt
     - 0.07299 %
     - 0.927 %
     - extracted
   * - largest tap error, scaled to the output, through a 45 us ramp from 0 to 5 V, against 5 V
     - at most 1 %
     - slow_cold
     - 0.1533 %
     - 0.847 %
     - extracted
   * - largest tap error, scaled to the output, through a 45 us ramp from 0 to 5 V, against 5 V
     - at most 1 %
     - fast_hot
     - 0.1296 %
     - 0.87 %
     - extracted
   * - Clock generator: held plate below VSS while the other plate falls, into three stages
     - at most 37 mV
     - tt
     - 24.79 mV
     - 12.2 mV
     - extracted
   * - Clock generator: held plate below VSS while the other plate falls, into three stages
     - at most 37 mV
     - slow_cold
     - 16.47 mV
     - 20.5 mV
     - extracted
   * - Clock generator: held plate below VSS while the other plate falls, into three stages
     - at most 37 mV
     - fast_hot
     - 32.5 mV
     - 4.5 mV
     - extracted
   * - Skip gate: gated clock toggles that differ in count from those of the REQ pattern
     - at most 0 toggles
     - tt
     - 0 toggles
     - 0 toggles
     - extracted
   * - Skip gate: gated clock toggles that differ in count from those of the REQ pattern
     - at most 0 toggles
     - slow_cold
     - 0 toggles
     - 0 toggles
     - extracted
   * - Skip gate: gated clock toggles that differ in count from those of the REQ pattern
     - at most 0 toggles
     - fast_hot
     - 0 toggles
     - 0 toggles
     - extracted
   * - APD variant: mean regulated output, 1.2 MOhm and 100 pF, steady window of the start-up run
     - 5.82 to 6.18 V
     - tt
     - 5.991 V
     - 0.171 V
     - every block extracted
   * - APD variant: mean regulated output, 1.2 MOhm and 100 pF, steady window of the start-up run
     - 5.82 to 6.18 V
     - slow_cold
     - 5.995 V
     - 0.175 V
     - every block extracted
   * - APD variant: mean regulated output, 1.2 MOhm and 100 pF, steady window of the start-up run
     - 5.82 to 6.18 V
     - fast_hot
     - 5.992 V
     - 0.172 V
     - every block extracted
   * - APD variant: output ripple peak to peak, 1.2 MOhm and 100 pF
     - at most 150 mV
     - tt
     - 99.13 mV
     - 50.9 mV
     - every block extracted
   * - APD variant: output ripple peak to peak, 1.2 MOhm and 100 pF
     - at most 150 mV
     - slow_cold
     - 113.1 mV
     - 36.9 mV
     - every block extracted
   * - APD variant: output ripple peak to peak, 1.2 MOhm and 100 pF
     - at most 150 mV
     - fast_hot
     - 105.9 mV
     - 44.1 mV
     - every block extracted
   * - APD variant: power conversion efficiency at 5 uA load (6.0 V into 1.2 MOhm)
     - at least 35 %
     - tt
     - 53.96 %
     - 19 %
     - every block extracted
   * - APD variant: power conversion efficiency at 5 uA load (6.0 V into 1.2 MOhm)
     - at least 35 %
     - slow_cold
     - 59.43 %
     - 24.4 %
     - every block extracted
   * - APD variant: power conversion efficiency at 5 uA load (6.0 V into 1.2 MOhm)
     - at least 35 %
     - fast_hot
     - 41.63 %
     - 6.63 %
     - every block extracted
   * - APD variant: enable to within 2% of the final output, reservoir from 0 V
     - at most 100 us
     - slow_cold
     - 50.76 us
     - 49.2 us
     - every block extracted
   * - APD variant: least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up, steady state and restart
     - at least 0 V
     - tt
     - 0.2104 V
     - 0.21 V
     - every block extracted
   * - APD variant: least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up, steady state and restart
     - at least 0 V
     - slow_cold
     - 0.3374 V
     - 0.337 V
     - every block extracted
   * - APD variant: least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up, steady state and restart
     - at least 0 V
     - fast_hot
     - 0.03447 V
     - 0.0345 V
     - every block extracted
   * - APD variant: least stress margin over the first 12 us after EN, from the state held with EN low
     - at least 0 V
     - tt
     - 0.2083 V
     - 0.208 V
     - every block extracted
   * - APD variant: least stress margin over the first 12 us after EN, from the state held with EN low
     - at least 0 V
     - slow_cold
     - 0.3427 V
     - 0.343 V
     - every block extracted
   * - APD variant: least stress margin over the first 12 us after EN, from the state held with EN low
     - at least 0 V
     - fast_hot
     - 0.01496 V
     - 0.015 V
     - every block extracted
   * - APD variant: mean output change from no load to 10 uA
     - at most 2 %
     - weak
     - 0.6709 %
     - 1.33 %
     - every block extracted
   * - APD variant: least stress margin from 2 to 12 us in regulation at 6.0 V
     - at least 0 V
     - tt
     - 0.2119 V
     - 0.212 V
     - every block extracted
   * - APD last stage: mean output of one stage over its VDD input, 5 uA load
     - at least 1.6 VDD
     - tt
     - 1.74 VDD
     - 0.14 VDD
     - extracted
   * - APD last stage: mean output of one stage over its VDD input, 5 uA load
     - at least 1.6 VDD
     - slow_cold
     - 1.788 VDD
     - 0.188 VDD
     - extracted
   * - APD last stage: mean output of one stage over its VDD input, 5 uA load
     - at least 1.6 VDD
     - fast_hot
     - 1.69 VDD
     - 0.0899 VDD
     - extracted
   * - APD divider: largest tap error, scaled to the output, through a 45 us ramp from 0 to 6 V, against 6 V
     - at most 1 %
     - tt
     - 0.07863 %
     - 0.921 %
     - extracted
   * - APD divider: largest tap error, scaled to the output, through a 45 us ramp from 0 to 6 V, against 6 V
     - at most 1 %
     - slow_cold
     - 0.1297 %
     - 0.87 %
     - extracted
   * - APD divider: largest tap error, scaled to the output, through a 45 us ramp from 0 to 6 V, against 6 V
     - at most 1 %
     - fast_hot
     - 0.1629 %
     - 0.837 %
     - extracted
   * - Model: regulated mean output
     - none
     - tt
     - 5.019 V
     - 
     - model
   * - Model: ripple, worst case
     - none
     - tt
     - 116.8 mV
     - 
     - model
   * - Model: PCE at 5 uA
     - none
     - tt
     - 59.73 %
     - 
     - model
   * - Model: supply current at 5 uA
     - none
     - tt
     - 23.43 uA
     - 
     - model
   * - Model: regulated mean output
     - none
     - slow_cold
     - 5.035 V
     - 
     - model
   * - Model: ripple, worst case
     - none
     - slow_cold
     - 144 mV
     - 
     - model
   * - Model: PCE at 5 uA
     - none
     - slow_cold
     - 64.35 %
     - 
     - model
   * - Model: supply current at 5 uA
     - none
     - slow_cold
     - 24.32 uA
     - 
     - model
   * - Model: regulated mean output
     - none
     - fast_hot
     - 5.024 V
     - 
     - model
   * - Model: ripple, worst case
     - none
     - fast_hot
     - 130.3 mV
     - 
     - model
   * - Model: PCE at 5 uA
     - none
     - fast_hot
     - 44.72 %
     - 
     - model
   * - Model: supply current at 5 uA
     - none
     - fast_hot
     - 28.5 uA
     - 
     - model

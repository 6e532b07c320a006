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
     - 4.995 V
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
     - 4.984 V
     - 0.134 V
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
     - 55.09 %
     - 20.1 %
     - every block extracted
   * - power conversion efficiency at 5 uA load
     - at least 35 %
     - slow_cold
     - 61.07 %
     - 26.1 %
     - every block extracted
   * - power conversion efficiency at 5 uA load
     - at least 35 %
     - fast_hot
     - 41.53 %
     - 6.53 %
     - every block extracted
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - tt
     - 96.04 mV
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
     - 24.68 uA
     - 35.3 uA
     - every block extracted
   * - power conversion efficiency at 5 uA load, stretch
     - at least 55 %, stretch
     - tt
     - 55.09 %
     - 0.0865 %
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
     - 0.2104 V
     - 0.21 V
     - every block extracted
   * - least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up and steady state
     - at least 0 V
     - slow_cold
     - 0.338 V
     - 0.338 V
     - every block extracted
   * - least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up and steady state
     - at least 0 V
     - fast_hot
     - 0.04521 V
     - 0.0452 V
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
     - 0.8795 %
     - 1.12 %
     - every block extracted
   * - mean output change from no load to 10 uA
     - at most 2 %
     - fast_hot
     - 0.5926 %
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
     - 7.194 uA
     - -2.19 uA
     - every block extracted
   * - model against transistors, unregulated output at 1 MOhm, skipping disabled
     - at most 2 %
     - tt
     - 0.9375 %
     - 1.06 %
     - model and every block extracted
   * - model against transistors, unregulated output at 1 MOhm, skipping disabled
     - at most 2 %
     - slow_cold
     - 1.698 %
     - 0.302 %
     - model and every block extracted
   * - model against transistors, unregulated output at 1 MOhm, skipping disabled
     - at most 2 %
     - fast_hot
     - 1.074 %
     - 0.926 %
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
     - 97.67 mV
     - 52.3 mV
     - every block extracted
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - hot_mim_high
     - 116.5 mV
     - 33.5 mV
     - every block extracted
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - cold_mim_high
     - 104.7 mV
     - 45.3 mV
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
     - 0.787 %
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
     - 99.07 mV
     - 50.9 mV
     - every block extracted
   * - APD variant: output ripple peak to peak, 1.2 MOhm and 100 pF
     - at most 150 mV
     - slow_cold
     - 113.2 mV
     - 36.8 mV
     - every block extracted
   * - APD variant: output ripple peak to peak, 1.2 MOhm and 100 pF
     - at most 150 mV
     - fast_hot
     - 106 mV
     - 44 mV
     - every block extracted
   * - APD variant: power conversion efficiency at 5 uA load (6.0 V into 1.2 MOhm)
     - at least 35 %
     - tt
     - 53.99 %
     - 19 %
     - every block extracted
   * - APD variant: power conversion efficiency at 5 uA load (6.0 V into 1.2 MOhm)
     - at least 35 %
     - slow_cold
     - 59.45 %
     - 24.4 %
     - every block extracted
   * - APD variant: power conversion efficiency at 5 uA load (6.0 V into 1.2 MOhm)
     - at least 35 %
     - fast_hot
     - 41.65 %
     - 6.65 %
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
     - 0.3373 V
     - 0.337 V
     - every block extracted
   * - APD variant: least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up, steady state and restart
     - at least 0 V
     - fast_hot
     - 0.03534 V
     - 0.0353 V
     - every block extracted
   * - APD variant: mean output change from no load to 10 uA
     - at most 2 %
     - weak
     - 0.6708 %
     - 1.33 %
     - every block extracted
   * - APD variant: least stress margin from 2 to 12 us in regulation at 6.0 V
     - at least 0 V
     - tt
     - 0.2113 V
     - 0.211 V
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
     - 59.77 %
     - 
     - model
   * - Model: supply current at 5 uA
     - none
     - tt
     - 23.41 uA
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
     - 64.38 %
     - 
     - model
   * - Model: supply current at 5 uA
     - none
     - slow_cold
     - 24.31 uA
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
     - 44.75 %
     - 
     - model
   * - Model: supply current at 5 uA
     - none
     - fast_hot
     - 28.49 uA
     - 
     - model

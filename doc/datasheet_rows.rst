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
     - 4.993 V
     - 0.143 V
     - extracted stages, comparator and divider
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - tt
     - 4.993 V
     - 0.143 V
     - extracted stages, comparator and divider
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - slow_cold
     - 4.994 V
     - 0.144 V
     - extracted stages, comparator and divider
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - fast_hot
     - 4.993 V
     - 0.143 V
     - extracted stages, comparator and divider
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 1
     - 4.984 V
     - 0.134 V
     - extracted stages, comparator and divider
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 2
     - 5.001 V
     - 0.149 V
     - extracted stages, comparator and divider
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 3
     - 4.993 V
     - 0.143 V
     - extracted stages, comparator and divider
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 4
     - 4.988 V
     - 0.138 V
     - extracted stages, comparator and divider
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 5
     - 5 V
     - 0.15 V
     - extracted stages, comparator and divider
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 6
     - 4.986 V
     - 0.136 V
     - extracted stages, comparator and divider
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 7
     - 4.99 V
     - 0.14 V
     - extracted stages, comparator and divider
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 8
     - 5.005 V
     - 0.145 V
     - extracted stages, comparator and divider
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 9
     - 4.997 V
     - 0.147 V
     - extracted stages, comparator and divider
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 10
     - 4.988 V
     - 0.138 V
     - extracted stages, comparator and divider
   * - power conversion efficiency at 5 uA load
     - at least 35 %
     - tt
     - 55.71 %
     - 20.7 %
     - extracted stages, comparator and divider
   * - power conversion efficiency at 5 uA load
     - at least 35 %
     - slow_cold
     - 61.92 %
     - 26.9 %
     - extracted stages, comparator and divider
   * - power conversion efficiency at 5 uA load
     - at least 35 %
     - fast_hot
     - 42.9 %
     - 7.9 %
     - extracted stages, comparator and divider
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - tt
     - 85.9 mV
     - 64.1 mV
     - extracted stages, comparator and divider
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - slow_cold
     - 103.6 mV
     - 46.4 mV
     - extracted stages, comparator and divider
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - fast_hot
     - 94.43 mV
     - 55.6 mV
     - extracted stages, comparator and divider
   * - supply current at 5 uA load
     - at most 60 uA
     - tt
     - 24.94 uA
     - 35.1 uA
     - extracted stages, comparator and divider
   * - power conversion efficiency at 5 uA load, stretch
     - at least 55 %, stretch
     - tt
     - 55.71 %
     - 0.714 %
     - extracted stages, comparator and divider
   * - enable to within 2% of the final output, reservoir from 0 V
     - at most 100 us
     - slow_cold
     - 38.76 us
     - 61.2 us
     - extracted stages, comparator and divider
   * - least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up and steady state
     - at least 0 V
     - tt
     - 0.2261 V
     - 0.226 V
     - extracted stages, comparator and divider
   * - least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up and steady state
     - at least 0 V
     - slow_cold
     - 0.3839 V
     - 0.384 V
     - extracted stages, comparator and divider
   * - least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up and steady state
     - at least 0 V
     - fast_hot
     - 0.04704 V
     - 0.047 V
     - extracted stages, comparator and divider
   * - mean output change from no load to 10 uA
     - at most 2 %
     - tt
     - 0.7046 %
     - 1.3 %
     - extracted stages, comparator and divider
   * - mean output change from no load to 10 uA
     - at most 2 %
     - slow_cold
     - 0.808 %
     - 1.19 %
     - extracted stages, comparator and divider
   * - mean output change from no load to 10 uA
     - at most 2 %
     - fast_hot
     - 0.5283 %
     - 1.47 %
     - extracted stages, comparator and divider
   * - supply current with no load, stretch
     - at most 5 uA, stretch
     - tt
     - 2.247 uA
     - 2.75 uA
     - extracted stages, comparator and divider
   * - supply current with no load, stretch
     - at most 5 uA, stretch
     - slow_cold
     - 1.84 uA
     - 3.16 uA
     - extracted stages, comparator and divider
   * - supply current with no load, stretch
     - at most 5 uA, stretch
     - fast_hot
     - 6.431 uA
     - -1.43 uA
     - extracted stages, comparator and divider
   * - model against transistors, unregulated output at 1 MOhm, skipping disabled
     - at most 2 %
     - tt
     - 0.9192 %
     - 1.08 %
     - model and extracted stages, comparator and divider
   * - model against transistors, unregulated output at 1 MOhm, skipping disabled
     - at most 2 %
     - slow_cold
     - 1.681 %
     - 0.319 %
     - model and extracted stages, comparator and divider
   * - model against transistors, unregulated output at 1 MOhm, skipping disabled
     - at most 2 %
     - fast_hot
     - 1.059 %
     - 0.941 %
     - model and extracted stages, comparator and divider
   * - the model's regulated mean output, from the same corner's block runs
     - 4.85 to 5.15 V
     - tt
     - 5.017 V
     - 0.133 V
     - extracted stages, comparator and divider
   * - the model's regulated mean output, from the same corner's block runs
     - 4.85 to 5.15 V
     - slow_cold
     - 5.032 V
     - 0.118 V
     - extracted stages, comparator and divider
   * - the model's regulated mean output, from the same corner's block runs
     - 4.85 to 5.15 V
     - fast_hot
     - 5.022 V
     - 0.128 V
     - extracted stages, comparator and divider
   * - gated clock toggles that differ in count from those of the REQ pattern
     - at most 0 toggles
     - tt
     - 0 toggles
     - 0 toggles
     - extracted stages, comparator and divider
   * - gated clock toggles that differ in count from those of the REQ pattern
     - at most 0 toggles
     - slow_cold
     - 0 toggles
     - 0 toggles
     - extracted stages, comparator and divider
   * - gated clock toggles that differ in count from those of the REQ pattern
     - at most 0 toggles
     - fast_hot
     - 0 toggles
     - 0 toggles
     - extracted stages, comparator and divider
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - weak
     - 4.986 V
     - 0.136 V
     - extracted stages, comparator and divider
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - hot_mim_high
     - 4.998 V
     - 0.148 V
     - extracted stages, comparator and divider
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - cold_mim_high
     - 4.996 V
     - 0.146 V
     - extracted stages, comparator and divider
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - hot_low_supply
     - 4.983 V
     - 0.133 V
     - extracted stages, comparator and divider
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - weak
     - 95.28 mV
     - 54.7 mV
     - extracted stages, comparator and divider
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - hot_mim_high
     - 122.3 mV
     - 27.7 mV
     - extracted stages, comparator and divider
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - cold_mim_high
     - 106 mV
     - 44 mV
     - extracted stages, comparator and divider
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - hot_low_supply
     - 96.05 mV
     - 54 mV
     - extracted stages, comparator and divider
   * - mean output change from no load to 10 uA
     - at most 2 %
     - weak
     - 0.8543 %
     - 1.15 %
     - extracted stages, comparator and divider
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
     - 263.7 ns
     - 136 ns
     - extracted
   * - release after a 2 mV step on a 12 mV/us ramp at the tap
     - at most 400 ns
     - slow_cold
     - 303.1 ns
     - 96.9 ns
     - extracted
   * - release after a 2 mV step on a 12 mV/us ramp at the tap
     - at most 400 ns
     - fast_hot
     - 229 ns
     - 171 ns
     - extracted
   * - largest tap error, scaled to the output, through a 45 us ramp from 0 to 5 V, against 5 V
     - at most 1 %
     - tt
     - 0.07764 %
     - 0.922 %
     - extracted
   * - largest tap error, scaled to the output, through a 45 us ramp from 0 to 5 V, against 5 V
     - at most 1 %
     - slow_cold
     - 0.1574 %
     - 0.843 %
     - extracted
   * - largest tap error, scaled to the output, through a 45 us ramp from 0 to 5 V, against 5 V
     - at most 1 %
     - fast_hot
     - 0.1282 %
     - 0.872 %
     - extracted
   * - APD variant: mean regulated output, 1.2 MOhm and 100 pF, steady window of the start-up run
     - 5.82 to 6.18 V
     - tt
     - 5.992 V
     - 0.172 V
     - extracted stages, comparator and APD divider
   * - APD variant: mean regulated output, 1.2 MOhm and 100 pF, steady window of the start-up run
     - 5.82 to 6.18 V
     - slow_cold
     - 6.003 V
     - 0.177 V
     - extracted stages, comparator and APD divider
   * - APD variant: mean regulated output, 1.2 MOhm and 100 pF, steady window of the start-up run
     - 5.82 to 6.18 V
     - fast_hot
     - 5.99 V
     - 0.17 V
     - extracted stages, comparator and APD divider
   * - APD variant: output ripple peak to peak, 1.2 MOhm and 100 pF
     - at most 150 mV
     - tt
     - 94.18 mV
     - 55.8 mV
     - extracted stages, comparator and APD divider
   * - APD variant: output ripple peak to peak, 1.2 MOhm and 100 pF
     - at most 150 mV
     - slow_cold
     - 106.1 mV
     - 43.9 mV
     - extracted stages, comparator and APD divider
   * - APD variant: output ripple peak to peak, 1.2 MOhm and 100 pF
     - at most 150 mV
     - fast_hot
     - 97.22 mV
     - 52.8 mV
     - extracted stages, comparator and APD divider
   * - APD variant: power conversion efficiency at 5 uA load (6.0 V into 1.2 MOhm)
     - at least 35 %
     - tt
     - 54.4 %
     - 19.4 %
     - extracted stages, comparator and APD divider
   * - APD variant: power conversion efficiency at 5 uA load (6.0 V into 1.2 MOhm)
     - at least 35 %
     - slow_cold
     - 60.09 %
     - 25.1 %
     - extracted stages, comparator and APD divider
   * - APD variant: power conversion efficiency at 5 uA load (6.0 V into 1.2 MOhm)
     - at least 35 %
     - fast_hot
     - 42.91 %
     - 7.91 %
     - extracted stages, comparator and APD divider
   * - APD variant: enable to within 2% of the final output, reservoir from 0 V
     - at most 100 us
     - slow_cold
     - 50.76 us
     - 49.2 us
     - extracted stages, comparator and APD divider
   * - APD variant: least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up, steady state and restart
     - at least 0 V
     - tt
     - 0.2261 V
     - 0.226 V
     - extracted stages, comparator and APD divider
   * - APD variant: least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up, steady state and restart
     - at least 0 V
     - slow_cold
     - 0.3839 V
     - 0.384 V
     - extracted stages, comparator and APD divider
   * - APD variant: least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up, steady state and restart
     - at least 0 V
     - fast_hot
     - 0.04687 V
     - 0.0469 V
     - extracted stages, comparator and APD divider
   * - APD variant: mean output change from no load to 10 uA
     - at most 2 %
     - weak
     - 0.7409 %
     - 1.26 %
     - extracted stages, comparator and APD divider
   * - APD variant: least stress margin from 2 to 12 us in regulation at 6.0 V
     - at least 0 V
     - tt
     - 0.2286 V
     - 0.229 V
     - extracted stages, comparator and APD divider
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
     - 0.07767 %
     - 0.922 %
     - extracted
   * - APD divider: largest tap error, scaled to the output, through a 45 us ramp from 0 to 6 V, against 6 V
     - at most 1 %
     - slow_cold
     - 0.133 %
     - 0.867 %
     - extracted
   * - APD divider: largest tap error, scaled to the output, through a 45 us ramp from 0 to 6 V, against 6 V
     - at most 1 %
     - fast_hot
     - 0.1612 %
     - 0.839 %
     - extracted
   * - Model: regulated mean output
     - none
     - tt
     - 5.017 V
     - 
     - model
   * - Model: ripple, worst case
     - none
     - tt
     - 110.6 mV
     - 
     - model
   * - Model: PCE at 5 uA
     - none
     - tt
     - 59.16 %
     - 
     - model
   * - Model: supply current at 5 uA
     - none
     - tt
     - 23.64 uA
     - 
     - model
   * - Model: regulated mean output
     - none
     - slow_cold
     - 5.032 V
     - 
     - model
   * - Model: ripple, worst case
     - none
     - slow_cold
     - 136.4 mV
     - 
     - model
   * - Model: PCE at 5 uA
     - none
     - slow_cold
     - 63.79 %
     - 
     - model
   * - Model: supply current at 5 uA
     - none
     - slow_cold
     - 24.5 uA
     - 
     - model
   * - Model: regulated mean output
     - none
     - fast_hot
     - 5.022 V
     - 
     - model
   * - Model: ripple, worst case
     - none
     - fast_hot
     - 123.6 mV
     - 
     - model
   * - Model: PCE at 5 uA
     - none
     - fast_hot
     - 45.5 %
     - 
     - model
   * - Model: supply current at 5 uA
     - none
     - fast_hot
     - 28 uA
     - 
     - model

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
     - 4.985 V
     - 0.135 V
     - extracted stages
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - tt
     - 4.985 V
     - 0.135 V
     - extracted stages
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - slow_cold
     - 4.987 V
     - 0.137 V
     - extracted stages
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - fast_hot
     - 4.993 V
     - 0.143 V
     - extracted stages
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 1
     - 4.973 V
     - 0.123 V
     - extracted stages
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 2
     - 4.976 V
     - 0.126 V
     - extracted stages
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 3
     - 5.002 V
     - 0.148 V
     - extracted stages
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 4
     - 4.98 V
     - 0.13 V
     - extracted stages
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 5
     - 4.971 V
     - 0.121 V
     - extracted stages
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 6
     - 4.988 V
     - 0.138 V
     - extracted stages
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 7
     - 4.991 V
     - 0.141 V
     - extracted stages
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 8
     - 4.965 V
     - 0.115 V
     - extracted stages
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 9
     - 4.991 V
     - 0.141 V
     - extracted stages
   * - mean regulated output with untrimmed mismatch
     - 4.85 to 5.15 V
     - tt sample 10
     - 4.987 V
     - 0.137 V
     - extracted stages
   * - power conversion efficiency at 5 uA load
     - at least 35 %
     - tt
     - 55.18 %
     - 20.2 %
     - extracted stages
   * - power conversion efficiency at 5 uA load
     - at least 35 %
     - slow_cold
     - 62.41 %
     - 27.4 %
     - extracted stages
   * - power conversion efficiency at 5 uA load
     - at least 35 %
     - fast_hot
     - 42.92 %
     - 7.92 %
     - extracted stages
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - tt
     - 95.37 mV
     - 54.6 mV
     - extracted stages
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - slow_cold
     - 111.3 mV
     - 38.7 mV
     - extracted stages
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - fast_hot
     - 98.21 mV
     - 51.8 mV
     - extracted stages
   * - supply current at 5 uA load
     - at most 60 uA
     - tt
     - 25.48 uA
     - 34.5 uA
     - extracted stages
   * - power conversion efficiency at 5 uA load, stretch
     - at least 55 %, stretch
     - tt
     - 55.18 %
     - 0.177 %
     - extracted stages
   * - enable to within 2% of the final output, reservoir from 0 V
     - at most 100 us
     - slow_cold
     - 57.38 us
     - 42.6 us
     - extracted stages
   * - least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up and steady state
     - at least 0 V
     - tt
     - 0.2174 V
     - 0.217 V
     - extracted stages
   * - least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up and steady state
     - at least 0 V
     - slow_cold
     - 0.2848 V
     - 0.285 V
     - extracted stages
   * - least margin to 2.1 V (1.8 V devices) or 5.5 V (5 V devices), start-up and steady state
     - at least 0 V
     - fast_hot
     - 0.04935 V
     - 0.0493 V
     - extracted stages
   * - mean output change from no load to 10 uA
     - at most 2 %
     - tt
     - 1.158 %
     - 0.842 %
     - extracted stages
   * - mean output change from no load to 10 uA
     - at most 2 %
     - slow_cold
     - 1.086 %
     - 0.914 %
     - extracted stages
   * - mean output change from no load to 10 uA
     - at most 2 %
     - fast_hot
     - 0.378 %
     - 1.62 %
     - extracted stages
   * - supply current with no load, stretch
     - at most 5 uA, stretch
     - tt
     - 1.58 uA
     - 3.42 uA
     - extracted stages
   * - supply current with no load, stretch
     - at most 5 uA, stretch
     - slow_cold
     - 1.218 uA
     - 3.78 uA
     - extracted stages
   * - supply current with no load, stretch
     - at most 5 uA, stretch
     - fast_hot
     - 6.451 uA
     - -1.45 uA
     - extracted stages
   * - model against transistors, unregulated output at 1 MOhm, skipping disabled
     - at most 2 %
     - tt
     - 0.9194 %
     - 1.08 %
     - model and extracted stages
   * - model against transistors, unregulated output at 1 MOhm, skipping disabled
     - at most 2 %
     - slow_cold
     - 1.682 %
     - 0.318 %
     - model and extracted stages
   * - model against transistors, unregulated output at 1 MOhm, skipping disabled
     - at most 2 %
     - fast_hot
     - 1.059 %
     - 0.941 %
     - model and extracted stages
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - weak
     - 4.977 V
     - 0.127 V
     - extracted stages
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - hot_mim_high
     - 4.988 V
     - 0.138 V
     - extracted stages
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - cold_mim_high
     - 4.987 V
     - 0.137 V
     - extracted stages
   * - mean regulated output, 1 MOhm and 100 pF
     - 4.85 to 5.15 V
     - hot_low_supply
     - 4.982 V
     - 0.132 V
     - extracted stages
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - weak
     - 87.8 mV
     - 62.2 mV
     - extracted stages
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - hot_mim_high
     - 92.37 mV
     - 57.6 mV
     - extracted stages
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - cold_mim_high
     - 96.07 mV
     - 53.9 mV
     - extracted stages
   * - output ripple peak to peak, 1 MOhm and 100 pF
     - at most 150 mV
     - hot_low_supply
     - 95.08 mV
     - 54.9 mV
     - extracted stages
   * - mean output change from no load to 10 uA
     - at most 2 %
     - weak
     - 1.034 %
     - 0.966 %
     - extracted stages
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
   * - Model: regulated mean output
     - none
     - tt
     - 5.014 V
     - 
     - model
   * - Model: ripple, worst case
     - none
     - tt
     - 104 mV
     - 
     - model
   * - Model: PCE at 5 uA
     - none
     - tt
     - 61.07 %
     - 
     - model
   * - Model: regulated mean output
     - none
     - slow_cold
     - 5.028 V
     - 
     - model
   * - Model: ripple, worst case
     - none
     - slow_cold
     - 127.2 mV
     - 
     - model
   * - Model: PCE at 5 uA
     - none
     - slow_cold
     - 65.15 %
     - 
     - model
   * - Model: regulated mean output
     - none
     - fast_hot
     - 5.019 V
     - 
     - model
   * - Model: ripple, worst case
     - none
     - fast_hot
     - 116.6 mV
     - 
     - model
   * - Model: PCE at 5 uA
     - none
     - fast_hot
     - 54.18 %
     - 
     - model

# Duty cycle at 3σ

The six slow samples of duty (48.05 to 49.54 %) followed the discharge-to-charge ratio of the same seeds, whose mean was −2.67 % and σ 2.55 %, so the duty cycle at 3σ was 46.9 %.

Cause: the net discharge current is 2·I_dn − I_up, which doubles each relative error of the discharge side, and the charge and mirror sources had 10 µm² of gate each. The PMOS sources sat in triode at a drain voltage that their cascodes set, so the cascodes' own threshold mismatch moved them as well. The mean came from the mirror drain (design note on the mirror drain following the current) and from the discharge diode and sources running at drain voltages 20 to 60 mV apart.

Fix: the charge and mirror sources are two 20 µm by 1 µm fingers each (40 µm²) and the sum mirror eight, the discharge diode and sources 40 µm by 4 µm (160 µm²), and the sources now sit just above their knee (design note on the PMOS stacks' headroom). The discharge diode's cascode and the two discharge cascodes are fingers of one 40 µm by 1 µm device, and the steering switches are 24 µm wide, so that the diode and the sources keep one drain voltage within a few millivolts at every corner and code.

## Results

`make duty-mismatch` runs the duty bench and core_dc at tt, slow and fast under thirty fixed mismatch seeds through `benches/duty_mismatch.toml`, which includes `signoff/lo.toml` and adds a row on the duty cycle (statistic 3sigma about the mean, 47 to 53 %) and one on the σ of the net ratio (2·I_dn − I_up)/I_up at code 512 (at most 1.7 %). The locked duty row keeps its six samples.

| Run | tt | slow | fast |
|---|---|---|---|
| duty row, six samples, extracted core (signoff run of commit ccb1767) | 48.46 to 49.98 % | 48.40 to 50.18 % | 48.44 to 49.68 % |
| net ratio without mismatch, core_dc, extracted | −0.37 % | −0.47 % | −0.41 % |
| duty, thirty samples, extracted core: range | 48.46 to 50.40 % | 48.40 to 50.65 % | 48.44 to 50.06 % |
| duty, thirty samples: mean, σ | 49.60 %, 0.419 % | 49.73 %, 0.487 % | 49.38 %, 0.345 % |
| duty, thirty samples: 3σ about the mean (47 to 53 %) | 48.34 to 50.85 % | 48.27 to 51.19 % | 48.34 to 50.41 % |
| net ratio, thirty samples: mean, σ (σ at most 1.7 %) | +0.27 %, 1.68 % | +0.32 %, 1.95 % | +0.10 %, 1.39 % |

The thirty-sample figures come from `make duty-mismatch` on commit ccb1767 (whole LO for duty and core_dc on lo_core, both with lo_core extracted and the other blocks as schematics; 2062 s of wall time on 8 cores). The duty cycle holds 47 to 53 % at 3σ at every corner with at least 1.27 % to spare. The net ratio's mean is within ±1 %, and its σ meets 1.7 % at tt and fast and misses it at slow by 0.25 %; the row stands in signoff/pending. Over the thirty samples the duty cycle's σ is about a quarter of the net ratio's (0.49 % against 1.95 % at slow), so the 3σ duty keeps its margin.

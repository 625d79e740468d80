# Sweeps

Written by scripts/sweeps.py from `make sweeps at commit 3ae52fd`, 2026-12-23, with transistor points from the CI run of commit 3ae52fd. Do not edit it by hand.

The model runs on block parameters that the model_parameters bench made at each corner in the same command. The trim residual is the worst over 200 mismatch draws at 1 and 20 uA with the code chosen at 27 C. The noise figure is an estimate from a .noise run of the regulator loop, because ngspice has no periodic noise analysis and its devices are silent in transient.

| corner | converter at 1 / 10 / 20 uA (model, %) | trim residual, 200 draws (model, %) | before trim (model, %) | ripple as drawn (model, mVpp) | V_OUT 0 / 27 / 70 C (transistors, V) | replica at 1 uA, 0 / 27 / 70 C (transistors, nA) | noise estimate (model input, uV rms) |
|---|---|---|---|---|---|---|---|
| tt | 28.2 / 73.2 / 82.5 | 1.10 | 16.02 | 5.88 | 0.4009 / 0.3781 / 0.3395 | 10.03 / 10.02 / 10.10 | 88 |
| ss_cold | 32.5 / 75.6 / 82.3 | 1.10 | 18.28 | 2.79 | 0.4664 / 0.4453 / 0.4088 | 9.91 / 9.88 / 9.86 | 77 |
| ff_hot | 22.3 / 66.9 / 78.3 | 1.14 | 18.76 | 5.73 | 0.3387 / 0.3155 / 0.2774 | 9.95 / 10.02 / 10.40 | 99 |

Whole circuit on transistors at tt (steady at 10 uA, start-up at 20 uA): 10 uA 72.9 %, 20 uA 82.3 %.

![Efficiency](sweeps/efficiency.png)

![Temperature](sweeps/temperature.png)

![Ripple](sweeps/ripple.png)

# Offset sensitivities: run time of the first threshold sweep

The model's offset sigma is the sum of each device's threshold sigma times the shift of PAD for a 1 mV step of that device's threshold. The first version stepped all 305 FETs of the buffer, each with a fresh operating point of the whole buffer. ngspice needs gmin and source stepping for each of them, about 0.85 s, so the model bench took 4 min 32 s at tt alone (model bench at tt, before commit f08a4a6).

That run also showed where the offset comes from: 1.698 mV in all, of which 1.698 mV from the parallel path and at most 0.005 mV from any other block, because the parallel path sets the DC gain. The largest terms are its NMOS pair (0.95 mV each), its folding sources (0.53 mV) and its bottom mirror (0.51 mV).

Fix: only the parallel path's 51 FETs are stepped, and the bench takes about a minute a corner. The model's 1.70 mV at tt agrees with the offset row (1.60 mV over 200 samples) and with 400 samples of `make mismatch` (1.71 mV).

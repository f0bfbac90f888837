Model records
=============

These records come from the real-number model (model/cavel.sv) run alone in Icarus, for figures too long for the transistor benches. Each section is rewritten by its make target and names the run.

.. model_spectrum begin

Output spectrum of the model
----------------------------

Written by `make model_spectrum` (benches/model_records.py) on 2026-12-22. The figures come from the real-number model in Icarus, not from transistors, with the model's defaults, which are the model bench's block figures at tt (3.3 V, 27 C), at code 42 in the high range (the 1 GHz setting at tt).
One 100 MHz tone set for 200 mVpp at the output settles for 60 ns, and the FFT takes the last 64 periods (640 ns, 1.5625 MHz bins, rectangular window over whole periods). The spectrum is in build/model_spectrum/model_spectrum.txt.

================================== ==========
Figure                             Value
================================== ==========
fundamental, mVpp                  201.4
HD2, dBc                           -311.2
HD3, dBc                           -52.6
HD4, dBc                           -317.1
HD5, dBc                           -103.4
largest bin off the harmonics, dBc -280.0
================================== ==========

A model without noise or mismatch has no even harmonics, so HD2 and HD4 show the numerical floor of the fixed-step integration and the FFT.

.. model_spectrum end

.. model_hd3 begin

HD3 of the model
----------------

Written by `make model_hd3` (benches/model_records.py) on 2026-12-25. The figures come from the real-number model in Icarus, not from transistors, with the model's defaults, which are the model bench's block figures at tt (3.3 V, 27 C), at code 42 in the high range (the 1 GHz setting at tt).
The input of each run is set from the model's own small-signal gain at the tone, and the output amplitude in the table is the fundamental that the run measured (differential, peak to peak). Each run settles for 60 ns and takes the FFT over the last four periods.

=========== ========= ============ ==========
Sweep       Tone, MHz Output, mVpp HD3, dBc
=========== ========= ============ ==========
amplitude   100       50.0         -109.8
amplitude   100       100.0        -97.7
amplitude   100       150.0        -90.7
amplitude   100       200.0        -85.7
amplitude   100       249.9        -81.8
amplitude   100       299.9        -78.7
amplitude   100       349.8        -76.0
amplitude   100       399.8        -73.7
frequency   20        200.0        -86.1
frequency   50        200.0        -86.0
frequency   100       200.0        -85.7
frequency   150       200.0        -85.0
frequency   200       200.0        -84.2
frequency   250       200.0        -84.4
frequency   300       200.0        -85.3
=========== ========= ============ ==========

.. model_hd3 end

Model SNDR against the stretch row
==================================

Failure
-------

In the CI run at commit 1ceae33 the model's SNDR was 78.7 dB at tt, 80.2 dB at ss_cold and
77.0 dB at ff_hot for the worst channel. The binding row of 74 dB is met at every corner, and
the stretch row of 80 dB is missed at tt and ff_hot.

Cause
-----

Noise sets the figure. The signal at -1 dBFS is 378 mV rms, so 80 dB leaves 38 uV rms for noise
and distortion together. At ff_hot the model bench's .noise gives 51.6 uV rms frozen on the hold
pair at the sample instant, against 32.3 uV of kT/C for 2 x 10 pF, so the OTA and the switches
add about 40 uV. The noise in hold leaves 9.9 uV in the mean of a conversion. The
distortion from the model's fitted curvature and cubic terms is a few microvolts. The plan's budget assumed 44 uV of
sampled OTA noise against kT/C of 32 uV, which gives 76 dB, so the stretch row was never within
that budget.

Fix
---

None in this revision, since the stretch row gates nothing. Reaching 80 dB would need a larger
hold pair, which costs settling and area, or an OTA with less noise in the sampling
configuration. The miss stands in ``signoff/pending`` as ``sndr_stretch``.

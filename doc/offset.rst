Offset with mismatch
====================

The offset rows run the whole channel at 0 mV with the kit's fixed-seed
mismatch, two samples at each corner: bench ``offset`` in
``benches/offset.toml``, the channel deck with ``vin = 0``, run by
``make offset``. The decoded offset is (mean code over the last 256 cycles
- 15.5) x 10.0 mV, and the limit is 0.3 mV either way. A mean of 256 codes
resolves 0.039 mV, eight times finer than the limit. The electrode carries the
channel's own seeded input noise, so no run can sit in a pattern locked to the
chopper period; in the first landing a noiseless run at tt averaged exactly
15.375 over the last 128 and 256 cycles (-1.25 mV).

The rows are not part of CI: eight whole-channel runs of about 70 CPU-minutes
each do not fit beside the sign-off. Every figure below is from the schematic
with the extracted DAC array, from the ``make offset`` runs of this landing.

Runs
----

The eight runs were started in this landing, six with the supplies applied at
time zero and the two at ss_cold again with the supplies ramped from zero,
after the operating point of ss_cold sample 1 failed with the supplies
applied at once (channel note). They ran at low priority beside the
sign-off, got too little of the machine and stopped at the bench's limit of
100 minutes of wall time, so no offset figure is given yet. ``make offset``
repeats them; alone on 8 cores each run takes about 70 minutes.

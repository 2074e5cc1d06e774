# Model error taken for a missing unit prefix

The first full model run at tt printed `max_error_mv = 0.0183`, and signoff left
the row model_match unmeasured, because a figure a hundred times below its limit
looked like one printed in volts.

The error is real and small. The transistor side of the comparison is the
analog core with the OTA and CMFB extracted and the other blocks from their
schematics. Of its 32 ramp samples, only the first one after reset differs by
more than 5 uV from the model (18 uV). The model bench now
lists `max_error_mv` under `as_printed`, and the next run reported 0.0184 mV,
met, at tt.

The bench's own ngspice runs do not get the `.spiceinit` that signoff writes for
plain decks, so the bench writes one of its own into each run folder with the
same settings (`ngbehavior=hsa`, `ng_nomodcheck`, `numdgt=10`, one thread).
Values that a deck prints with `echo $&name` keep six significant digits either
way, which resolves the output to 1 uV.

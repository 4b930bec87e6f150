# OTA block run on a die with mismatch

The trim search now runs on the whole model of the point's process, so the offset bench makes the model's block runs inside each mismatch sample. Its first run at tt (two samples) stopped on sample 1 with "OTA2: no output within 1 mV of zero", seen at the 125 C points.

The OTA block run (model_run::ota_run) holds each OTA's differential output at a set of targets with a servo whose error has a gain of one at DC, so the output settles at the target less the OTA's own input offset. On the nominal die that is within microvolts of the target, and the swing measurement took the output nearest zero only within 1 mV. Sample 1's OTA2 has an offset of 4.2 mV, so its output at the zero target sat at -4.2 mV and no point qualified.

The deck now runs the zero point twice. After the zero target it sets each OTA's target to the input that the zero target needed and runs the operating point again, which leaves the output within the offset over the gain of zero, and the swing measurement takes that point in place of the zero target's. Its 1 mV bound is unchanged. On sample 1 of tt (the CI of fa5482c's run folder, run by hand through model_run::ota_run) the nulled outputs were -0.36 and -0.25 uV, with input offsets of 1.74 and 4.23 mV.

An earlier mend widened the bound to 50 mV instead. It was taken back, as it eased the measurement's own check rather than mending the bench.

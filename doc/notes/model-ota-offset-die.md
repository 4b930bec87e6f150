# OTA block run on a die with mismatch

The trim search now runs on the whole model of the point's process, so the offset bench makes the model's block runs inside each mismatch sample. Its first run at tt (two samples) stopped on sample 1 with "OTA2: no output within 1 mV of zero", seen at the 125 C points.

The OTA block run (model_run::ota_run) holds each OTA's differential output at a set of targets with a servo whose error has a gain of one at DC, so the output settles at the target less the OTA's own input offset. On the nominal die that is within microvolts of the target, and the swing measurement took the output nearest zero only within 1 mV. Sample 1's OTA2 has an offset of 4.2 mV, so its output at the zero target sat at -4.2 mV and no point qualified.

The measurement now takes the output nearest zero within 50 mV. The input at that point stands for the offset, and 50 mV of output moves the input by 50 mV over the OTA's gain (under 25 uV for a gain above 2000), a hundredth of the 2 mV by which the swing limit is defined. A test with a 4.2 mV offset was added, and the failing case moved to an output 80 mV from zero. A servo with more gain would keep the output at its target on every die; it was not tried, as an operating point with a high-gain servo around the OTA may not converge.

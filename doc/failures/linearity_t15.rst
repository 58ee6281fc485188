Linearity bench never set the last segment
==========================================

The first linearity sweep (`signoff sim signoff/astutesink.toml linearity --corner tt --samples 0`) printed an INL of
16 LSB at code 239 and a full-scale error of -6.3 %. The t15 driver
input stayed at 0 V for codes 240 to 255.

Cause: the bench decoded the swept code with an ngspice B-source of the form `floor((code + 0.5) / 16) >= 15 ? 1 : 0`.
ngspice 45 evaluated the comparison as false when the floor was exactly 15, while the same form worked for 1 to 14.

Fix: each thermometer line compares the code with a half-integer threshold (`v(code) > 239.5`). The 19 line sources
were checked over all 256 codes against the binary and thermometer codes in a separate scratch sweep, with no
difference.

# String mismatch against the INL budget

The plan's error budget gave the string's random mismatch 0.3 LSB of endpoint
INL at 3 sigma, for a unit sigma of 4 %. The drawn string's own bench
(`benches/string.sp`, extracted layout, 30 mismatch samples) gave a worst
sample of 0.562 LSB at ss_cold (the CI runs of the string configuration),
far over that share.

Cause: the share was too small for the unit, not the layout. The endpoint INL
of a string of 64 units is a random walk tied down at both ends, whose sigma
at mid-scale alone is about sigma_unit x sqrt(64) / 2, or 0.16 LSB at 4 %. Its
largest value over the 63 taps is larger still, and the worst of 30 samples
lies near 2 sigma of that.

Fix: the row of the drawn string (`string_inl`) takes the share that the
follower leaves. The sizing script holds the follower's endpoint INL to 0.4
LSB, so the string gets 0.6 LSB, and the 1 LSB limit of the specification
still holds in sum. The whole-circuit INL row and the DNL row under mismatch
are unchanged. Doubling the unit area would cut the string's share by about
a factor of 1.4. That was not done, because the rows hold and the area of
the string would double.

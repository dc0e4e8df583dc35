Output match, attempt 4: T2 on the extracted core
=================================================

Change: with the drawn core extracted, T2 scaled to 0.85 to 1.0 of
210 pH to 69 pH, its coupling at 0.68, 0.76 and 0.85, its secondary from
45 to 80 pH, together with T1 at 0.8 or 0.85 and the base winding at 95 pH.

Run: signoff sim sparam at tt, slow_hot, slow_cold and fast_cold on the
extracted core, exploration copies of commit 568cb68 with the coil values
changed (the coils are outside the core).

Figure: Sdd22 at fast_cold stayed between -2.8 and -7.5 dB. The one pair
that reached -7.5 dB there (T1 0.85, T2 1.0) left slow_hot at -5.7 dB and
flatness at slow_hot at 2.8 dB, close to the 3 dB row. The chosen coils
(T1 224 to 195 pH, T2 178 to 59 pH at k = 0.85) give -12.8 dB at slow_hot,
-11.7 dB at slow_cold, -7.2 dB at tt and -4.0 dB at fast_cold, with every
binding row met.

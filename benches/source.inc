* SIENCA bench source: a floating differential source with two 50 ohm resistors (100 ohm differential).
* AC magnitude 1 (EMF): gain = v(outp, outn) / 0.5. The resistors' noise is the source noise, counted at 290 K
* by sienca/rf.py, which rescales it from the simulation temperature.
* Transient tones: va at fa, and vb at fb in series for two-tone runs; every deck that includes this file sets
* .param va fa vb fb (zero amplitudes where it wants no tone).

VSRC sp sm dc 0 ac 1 sin(0 {va} {fa})
VSRCB sm sn dc 0 sin(0 {vb} {fb})
RSP sp inp 50
RSN sn inn 50

* ==============================================================================================================
* source: floating differential source, 100 ohm differential
* ==============================================================================================================
* Every deck that includes this file sets .param va fa vb fb (zero amplitudes where it wants no tone).
*
* AC magnitude 1 (EMF): gain = v(outp, outn) / 0.5
* transient tones: va at fa, and vb at fb in series for two-tone runs
VSRC  sp sm  dc 0 ac 1 sin(0 {va} {fa})
VSRCB sm sn  dc 0 sin(0 {vb} {fb})
* two 50 ohm resistors: the source noise, counted at 290 K by sienca/rf.py (rescaled from the simulation temperature)
RSP   sp inp 50
RSN   sn inn 50

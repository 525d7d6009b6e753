* ==============================================================================================================
* symmetry_pairs: wiring capacitances of known totals, for the extraction's symmetry check (tests/test_layout.py)
* ==============================================================================================================
* n3p: 25 + 5 + 3 = 33 fF, n3n: 15 + 5 + 2 + 2 = 24 fF (9 fF more on n3p, 31.58 % of their mean 28.5 fF); every
* other pair equal: inp, inn 10 + 2 + 1.5 = 13.5; outp, outn 40 + 0.5 + 1 = 41.5; gcgp, gcgn 20 + 8 + 1.5 = 29.5;
* gcsp 50 + 3 + 2 = 55, gcsn 47 + 3 + 3 + 2 = 55; n1p, n1n 12 + 1 = 13
.subckt sienca_core inp inn outp outn gcgp gcgn gcsp gcsn vcas vss
C1 inp vss 10f
C2 inn vss 10f
C3 inp inn 2f
C4 inp gcgn 1.5f
C5 inn gcgp 1.5f
C6 outp vss 40f
C7 outn vss 40f
C8 outp outn 0.5f
C9 outp n1p 1f
C10 outn n1n 1f
C11 gcgp vss 20f
C12 gcgn vss 20f
C13 gcgp gcgn 8f
C14 gcsp vss 50f
C15 gcsn vss 47f
C16 gcsp gcsn 3f
C17 gcsp n3n 2f
C18 n1p vss 12f
C19 n1n vss 12f
C20 n3p vss 25f
C21 n3n vss 15f
C22 n3p n3n 5f
C23 n3p gcsn 3f
C24 gcsn n3n 2f
.ends sienca_core

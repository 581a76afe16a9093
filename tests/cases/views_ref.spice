* Test case for tigmo.views (written for the tests, not a Tigmo block): a diode reference with a
* buffered voltage output, a sourced and a sunk current output, and a 10 us start-up (R1 C1).
* No kit models: it simulates in well under a second.
.subckt views_ref vdd vss vout iout isnk
R1 vdd a 100k
C1 a vss 100p
D1 a vss dref
Eb vout vss a vss 1
G1 vdd iout a vss 10u
G2 isnk vss a vss 5u
Rq vdd vss 1meg
.model dref d is=1e-15 n=1
.ends views_ref

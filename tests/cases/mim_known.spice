* Two MIM units in a cell with a parameter, used twice with one override
.subckt pair a b side=10u
Xc1 a b cap_cmim w={side} l={side}
Xc2 a b cap_cmim w=20u l=5u ; 100 um2
Xm a b b b sg13_lv_nmos w=1u l=0.13u
.ends pair

.subckt top a b
Xp1 a b pair
Xp2 a b pair side=30u
Xc a b cap_cmim
+ w=2u l=3u
.ends top

.subckt keyed a b params: side=4u
Xc a b cap_cmim w={side} l={side*2}
.ends keyed

* A capacitor whose width is no number
.subckt top a b
Xc a b cap_cmim w=wide l=3u
.ends top

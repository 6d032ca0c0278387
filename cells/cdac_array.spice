* binary-weighted capacitor array, one side

* one unit, its own mismatch draw
.subckt cdac_array_c1 top bot
Xunit top bot cap_cmim w=2u l=2u    ; 6.3 fF unit, 0.5 percent mismatch sigma
.ends cdac_array_c1

.subckt cdac_array_c2 top bot
Xa top bot cdac_array_c1
Xb top bot cdac_array_c1
.ends cdac_array_c2

.subckt cdac_array_c4 top bot
Xa top bot cdac_array_c2
Xb top bot cdac_array_c2
.ends cdac_array_c4

.subckt cdac_array_c8 top bot
Xa top bot cdac_array_c4
Xb top bot cdac_array_c4
.ends cdac_array_c8

.subckt cdac_array_c16 top bot
Xa top bot cdac_array_c8
Xb top bot cdac_array_c8
.ends cdac_array_c16

.subckt cdac_array_c32 top bot
Xa top bot cdac_array_c16
Xb top bot cdac_array_c16
.ends cdac_array_c32

.subckt cdac_array_c64 top bot
Xa top bot cdac_array_c32
Xb top bot cdac_array_c32
.ends cdac_array_c64

.subckt cdac_array_c128 top bot
Xa top bot cdac_array_c64
Xb top bot cdac_array_c64
.ends cdac_array_c128

.subckt cdac_array_c256 top bot
Xa top bot cdac_array_c128
Xb top bot cdac_array_c128
.ends cdac_array_c256

.subckt cdac_array top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vss

* weighted plates
Xc8 top b8 cdac_array_c256
Xc7 top b7 cdac_array_c128
Xc6 top b6 cdac_array_c64
Xc5 top b5 cdac_array_c32
Xc4 top b4 cdac_array_c16
Xc3 top b3 cdac_array_c8
Xc2 top b2 cdac_array_c4
Xc1 top b1 cdac_array_c2
Xc0 top b0 cdac_array_c1
Xcd top bd cdac_array_c1

* estimated wire loads
Cwire_top top vss 20f    ; top-plate trunk over a 100 x 100 um array and about 60 um to the switches and comparator
Cwire_b8 b8 vss 40f      ; bottom-plate grid reaching 256 units, about 0.15 fF a unit
Cwire_b7 b7 vss 22f      ; 128 units
Cwire_b6 b6 vss 13f      ; 64 units
Cwire_b5 b5 vss 8f       ; 32 units
Cwire_b4 b4 vss 6f       ; 16 units, mostly the route to the switch
Cwire_b3 b3 vss 5f       ; route to the switch
Cwire_b2 b2 vss 5f       ; route to the switch
Cwire_b1 b1 vss 5f       ; route to the switch
Cwire_b0 b0 vss 5f       ; route to the switch

.ends cdac_array

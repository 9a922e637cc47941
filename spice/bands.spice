* ----------------------------------------------------------------------------------------------
* bands.spice -- fixed tank code and LO frequency per band
* ----------------------------------------------------------------------------------------------
* Codes chosen by benches/bandtable.py from tune data; parameters in doc/benches.rst.

* ---- chosen codes ----------------------------------------------------------------------------
.param code_b0=5 code_b33=3 code_b34=4 code_b36=3 code_b37=3 code_b38=7 code_b39=3 code_b40=6
.param band_code = 'band==33 ? code_b33 : band==34 ? code_b34 : band==36 ? code_b36 :
+ band==37 ? code_b37 : band==38 ? code_b38 : band==39 ? code_b39 : band==40 ? code_b40 : code_b0'

* ---- LO frequency: the band's lower or upper edge (Hz) ---------------------------------------
.param band_flo_lo = 'band==33 ? 1.900e9 : band==34 ? 2.010e9 : band==36 ? 1.930e9 :
+ band==37 ? 1.910e9 : band==38 ? 2.570e9 : band==39 ? 1.880e9 : band==40 ? 2.300e9 : 2.30e9'
.param band_flo_hi = 'band==33 ? 1.920e9 : band==34 ? 2.025e9 : band==36 ? 1.990e9 :
+ band==37 ? 1.930e9 : band==38 ? 2.620e9 : band==39 ? 1.920e9 : band==40 ? 2.400e9 : 2.30e9'
.param band_flo = 'edge==1 ? band_flo_hi : band_flo_lo'

* ---- the code's bits -------------------------------------------------------------------------
.param band_b2='floor(band_code/4)' band_b1='floor((band_code-4*band_b2)/2)'
+ band_b0='band_code-4*band_b2-2*band_b1'

* bands -- HUNRX band table: one fixed, untrimmed tank code per TDD LTE band.
* Hand-written.  Parameters in: band (0, 33, 34, 36, 37, 38, 39, 40) and edge (0 lower, 1 upper).
* Out: band_code (0..7), its bits band_b2 band_b1 band_b0, and band_flo (LO frequency in Hz:
* the band's lower or upper edge).
* Band edges (TDD, same for up- and downlink): 3GPP TS 36.101, table 5.5-1.
*   33: 1900-1920   34: 2010-2025   36: 1930-1990   37: 1910-1930
*   38: 2570-2620   39: 1880-1920   40: 2300-2400 MHz
* Band 0 is 2.30 GHz at the code whose typical peak is nearest it.
* Codes: for each band the code whose tank response |v(tank)/v(source EMF)| is greatest in the
* worst case over the corners tt, ss_hot, ss_cold, ff_cold and the band's two edges; band 0 the code
* whose typical peak is nearest 2.30 GHz.  Chosen by benches/bandtable.py from the tune bench's
* data with the LNA and the tank extracted from their layouts, run 7 of doc/runs.rst:
*   tank peak / GHz  code:  0      1      2      3      4      5      6      7
*     tt                   1.675  1.753  1.846  1.958  2.097  2.263  2.491  2.801
*     ss_hot               1.587  1.664  1.757  1.869  2.008  2.178  2.415  2.746
*     ss_cold              1.587  1.664  1.757  1.870  2.010  2.180  2.418  2.750
*     ff_cold              1.770  1.848  1.941  2.053  2.189  2.349  2.567  2.854
*   worst |v(tank)/v(source)| over corners and edges / dB, code 0..7 (chosen code marked *):
*     33   4.3   6.9  10.5  14.4* 10.9   8.3   5.9   3.5
*     34   2.2   4.4   7.4  11.6  14.3* 10.7   7.8   5.0
*     36   2.9   5.2   8.3  12.8* 11.7   8.9   6.4   3.9
*     37   4.0   6.6  10.2  14.8* 11.2   8.5   6.1   3.6
*     38  -4.2  -2.9  -1.2   0.8   3.5   7.2  13.7  15.1*
*     39   4.3   6.9  10.5  13.6* 10.3   7.9   5.6   3.3
*     40  -2.4  -0.9   1.0   3.4   6.8  11.8  14.0*  9.5
.param code_b0=5 code_b33=3 code_b34=4 code_b36=3 code_b37=3 code_b38=7 code_b39=3 code_b40=6
.param band_code = 'band==33 ? code_b33 : band==34 ? code_b34 : band==36 ? code_b36 :
+ band==37 ? code_b37 : band==38 ? code_b38 : band==39 ? code_b39 : band==40 ? code_b40 : code_b0'
.param band_flo_lo = 'band==33 ? 1.900e9 : band==34 ? 2.010e9 : band==36 ? 1.930e9 :
+ band==37 ? 1.910e9 : band==38 ? 2.570e9 : band==39 ? 1.880e9 : band==40 ? 2.300e9 : 2.30e9'
.param band_flo_hi = 'band==33 ? 1.920e9 : band==34 ? 2.025e9 : band==36 ? 1.990e9 :
+ band==37 ? 1.930e9 : band==38 ? 2.620e9 : band==39 ? 1.920e9 : band==40 ? 2.400e9 : 2.30e9'
.param band_flo = 'edge==1 ? band_flo_hi : band_flo_lo'
.param band_b2='floor(band_code/4)' band_b1='floor((band_code-4*band_b2)/2)'
+ band_b0='band_code-4*band_b2-2*band_b1'

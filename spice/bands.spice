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
* data (schematic, every leaf from its xschem netlist), run 7 of doc/runs.rst:
*   tank peak / GHz  code:  0      1      2      3      4      5      6      7
*     tt                   1.710  1.795  1.896  2.014  2.162  2.343  2.581  2.907
*     ss_hot               1.614  1.697  1.794  1.909  2.055  2.234  2.471  2.803
*     ss_cold              1.614  1.696  1.794  1.910  2.056  2.235  2.474  2.808
*     ff_cold              1.815  1.903  2.006  2.127  2.277  2.459  2.694  3.010
*   worst |v(tank)/v(source)| over corners and edges / dB, code 0..7 (chosen code marked *):
*     33   5.1   8.0  12.1  12.2*  9.2   7.0   5.1   3.1
*     34   2.9   5.4   8.7  13.2* 12.0   9.0   6.7   4.5
*     36   3.6   6.2   9.7  13.2*  9.9   7.5   5.5   3.5
*     37   4.9   7.8  11.7  12.5*  9.4   7.2   5.2   3.3
*     38  -3.7  -2.3  -0.6   1.5   4.4   8.5  15.2* 12.5
*     39   5.1   8.0  12.1*  11.5  8.8   6.6   4.8   2.9
*     40  -1.9  -0.3   1.7   4.3   8.0  13.5* 11.6   8.3
.param code_b0=5 code_b33=3 code_b34=3 code_b36=3 code_b37=3 code_b38=6 code_b39=2 code_b40=5
.param band_code = 'band==33 ? code_b33 : band==34 ? code_b34 : band==36 ? code_b36 :
+ band==37 ? code_b37 : band==38 ? code_b38 : band==39 ? code_b39 : band==40 ? code_b40 : code_b0'
.param band_flo_lo = 'band==33 ? 1.900e9 : band==34 ? 2.010e9 : band==36 ? 1.930e9 :
+ band==37 ? 1.910e9 : band==38 ? 2.570e9 : band==39 ? 1.880e9 : band==40 ? 2.300e9 : 2.30e9'
.param band_flo_hi = 'band==33 ? 1.920e9 : band==34 ? 2.025e9 : band==36 ? 1.990e9 :
+ band==37 ? 1.930e9 : band==38 ? 2.620e9 : band==39 ? 1.920e9 : band==40 ? 2.400e9 : 2.30e9'
.param band_flo = 'edge==1 ? band_flo_hi : band_flo_lo'
.param band_b2='floor(band_code/4)' band_b1='floor((band_code-4*band_b2)/2)'
+ band_b0='band_code-4*band_b2-2*band_b1'

# spdiv: centring the trim bank

## What failed

With the fixed tank MIM (C1) at 20 x 32 um, the trim scan at 7.5 GHz found codes 0 to 5 dividing, so a search that keeps the centre of the dividing codes would stop at the bank end (code 0). At 20 x 29.6 um codes 1 to 7 divided, and at 20 x 30.8 um codes 0 to 6. Each change of C1 moved the dividing set by two or three codes.

## Cause

The locking range of one code is about 0.7 GHz at the input (7.30 to 8.00 GHz at code 3 at tt), which is about as wide as the whole bank of seven steps. At any single input frequency six to eight codes divide, so the dividing set almost always touches an end of the bank. The range is also lopsided about the tank: from one code to the next the upper edge moves by about 114 MHz and the lower edge by only about 52 MHz.

## Fix

C1 is 20 x 30.2 um. At tt every code divides at 7.5 GHz and the scan keeps the centre code 3. The bench keeps the centre when every code divides and keeps the end code only when the dividing set touches one end alone.

## Open point

Because the dividing set is nearly the whole bank, the trim search in the logic will often meet the bank-end case. At ff_cold, codes 4 to 7 divide at 7.5 GHz and the end code 7 is kept, which still divides 7.37 to 7.98 GHz. A search that keeps the centre of the dividing codes when both ends divide, or that scans at 7.35 and 7.65 GHz and keeps a code that divides at both, would pick a usable code in every case seen here.

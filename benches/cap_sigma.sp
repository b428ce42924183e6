capacitor sigma: spread of the A to B ratio over 200 copies of the test array in one mismatch run

* One copy with its top plates on ground through their own sources
.subckt copy bot
xarray a b bot 0 cap_array
va a 0 0
vb b 0 0
.ends

* Ten copies
.subckt ten bot
x0 bot copy
x1 bot copy
x2 bot copy
x3 bot copy
x4 bot copy
x5 bot copy
x6 bot copy
x7 bot copy
x8 bot copy
x9 bot copy
.ends

* TWO HUNDRED COPIES, BOTTOM PLATES DRIVEN
x0 bot ten
x1 bot ten
x2 bot ten
x3 bot ten
x4 bot ten
x5 bot ten
x6 bot ten
x7 bot ten
x8 bot ten
x9 bot ten
x10 bot ten
x11 bot ten
x12 bot ten
x13 bot ten
x14 bot ten
x15 bot ten
x16 bot ten
x17 bot ten
x18 bot ten
x19 bot ten
vbot bot 0 dc 0 ac 1
* Hand figure: the kit's sw_mm_cmim gives sigma(dC/C) = 0.47% / sqrt(area in um2) for one unit,
* with W and L grown by sw_cap_mim_dw (0.15 um at the typical corner). Four 5 um units a net,
* and the ratio of two nets has sqrt(2) times the sigma of one.
.control
ac lin 1 100k 100k
let errors = vector(200)
let index = 0
foreach outer 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  foreach inner 0 1 2 3 4 5 6 7 8 9
    let errors[index] = 100*(mag(i(v.x{$outer}.x{$inner}.va))/mag(i(v.x{$outer}.x{$inner}.vb)) - 1)
    let index = index + 1
  end
end
let centre = mean(errors)
let count = length(errors)
let sigma = sqrt(mean((errors - centre)^2)*count/(count - 1))
let hand = 100*sqrt(2)*0.0047/sqrt(4*(5 + 0.15)*(5 + 0.15))
let over = sigma/hand
echo "cap_sigma_pct = $&sigma"
echo "cap_sigma_hand_pct = $&hand"
echo "cap_sigma_over_hand = $&over"
echo "cap_sigma_mean_pct = $&centre"
.endc
.end

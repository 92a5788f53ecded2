icefall-step cutoff over the sixteen codes
.include benches/testbench.spice

vvdd vdd vss {vdd}
vdrive drive vss dc 0 ac 1

.control
let code = 0
while code < 16
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  ac dec 40 1 1k
  set file = tune_{$&code}.dat
  wrdata $file vdb(outp,outn)
  let code = code + 1
end
.endc
.end

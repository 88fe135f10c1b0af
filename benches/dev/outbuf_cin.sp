outbuf input capacitance at the ring swing levels

.include build/corners/tt_027C_1v80.spice
.include build/netlist/outbuf.spice

.param bias=0.9

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vrst rstn 0 {vdd}
vin in 0 dc {bias} ac 1

xdut in en rstn out vdd vss outbuf
cload out 0 60f

.control
set num_threads=1
echo "bias_v cin_ff" > build/dev/outbuf_cin_tt.txt
foreach level 0.2 0.9 1.6
  alterparam bias = $level
  reset
  ac lin 1 750meg 750meg
  let cin = -imag(i(vin))/(2*pi*750e6)*1e15
  echo "$level $&cin" >> build/dev/outbuf_cin_tt.txt
  destroy all
end
quit
.endc
.end

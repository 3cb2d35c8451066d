* gated comparator: device currents and the settling of TAIL with the clock stopped low, for benches/checks/standby_devices_post.py
.param vdd=1.2 vref=0.7 overdrive=0.01 cload=5f tedge=50p tgate=4n
.param ramp={tedge/0.8}
.param rise1={tgate/2 - ramp/2} fall1={tgate - ramp/2} rise2={3*tgate/2 - ramp/2} fall2={2*tgate - ramp/2}

xdut inp inn clk outp outn vdd 0 gated_comparator
vvdd vdd 0 {vdd}
* the clock of benches/standby.sp, stopped low. Its dc value holds it low at the operating point.
vclk clk 0 dc 0 pwl(0 0 {rise1} 0 {rise1 + ramp} {vdd} {fall1} {vdd} {fall1 + ramp} 0 {rise2} 0 {rise2 + ramp} {vdd}
+ {fall2} {vdd} {fall2 + ramp} 0)
vinp inp 0 {vref + overdrive}
vinn inn 0 {vref}
cp outp 0 {cload}
cn outn 0 {cload}

* held copy for the node capacitances
* VSS has its own source here, so the charge that a node gives to every neighbour can be read.
xcap hinp hinn hclk houtp houtn hvdd hvss gated_comparator
vhvdd hvdd 0 {vdd} ac 0
vhvss hvss 0 0 ac 0
vhinp hinp 0 {vref + overdrive} ac 0
vhinn hinn 0 {vref} ac 0
vhclk hclk 0 0 ac 0
vhoutp houtp 0 {vdd} ac 0
vhoutn houtn 0 {vdd} ac 0
vhp xcap.p 0 {vdd} ac 0
vhq xcap.q 0 {vdd} ac 0
vhtail xcap.tail 0 0 ac 0
chp houtp hvss {cload}
chn houtn hvss {cload}

.control
set num_threads=1
* ngspice warns that it truncates this listing. Only the long model cards are cut, and the post script
* reads the first words of each line.
listing e > standby_devices_listing.txt

* every transistor of the comparator, dummies included
set devices = ( xtail.xmt.msky130_fd_pr__nfet_01v8_lvt xtail.xmdummy1.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xpair.xma.msky130_fd_pr__nfet_01v8_lvt xpair.xmb.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xpair.xmdummy1.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xlatn.xma.msky130_fd_pr__nfet_01v8_lvt xlatn.xmb.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xlatn.xmdummy1.msky130_fd_pr__nfet_01v8_lvt xlatn.xmdummy2.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xlatn.xmdummy3.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xlatp.xma.msky130_fd_pr__pfet_01v8_lvt xlatp.xmb.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xlatp.xmdummy1.msky130_fd_pr__pfet_01v8_lvt xlatp.xmdummy2.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xlatp.xmdummy3.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xreset.xmrp.msky130_fd_pr__pfet_01v8_lvt xreset.xmrq.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xreset.xmrn.msky130_fd_pr__pfet_01v8_lvt xreset.xmro.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xreset.xmdummy1.msky130_fd_pr__pfet_01v8_lvt xreset.xmdummy2.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xreset.xmdummy3.msky130_fd_pr__pfet_01v8_lvt )
set quantities = ( id ibd ibs isub igidl igisl igs igd igb igcs igcd )

* the standby bench's run and window
tran 5p 260n
let idd = -i(vvdd)
let inputs = -i(vinp) - i(vinn)
let clock = -i(vclk)
let half = v(vdd)[0] / 2
meas tran last_edge when v(clk)=$&half cross=last
let start = last_edge + 100e-9
let stop = time[length(time) - 1]
meas tran window_supply avg idd from=$&start to=$&stop
meas tran window_inputs avg inputs from=$&start to=$&stop
meas tran window_clock avg clock from=$&start to=$&stop
meas tran mean_tail avg v(xdut.tail) from=$&start to=$&stop
let end_supply = idd[length(idd) - 1]
let end_tail = v(xdut.tail)[length(time) - 1]
echo "window_start $&start" > standby_devices_supply.dat
echo "window_stop $&stop" >> standby_devices_supply.dat
echo "window_supply $&window_supply" >> standby_devices_supply.dat
echo "window_inputs $&window_inputs" >> standby_devices_supply.dat
echo "window_clock $&window_clock" >> standby_devices_supply.dat
echo "end_supply $&end_supply" >> standby_devices_supply.dat
echo "end_tail $&end_tail" >> standby_devices_supply.dat
echo "mean_tail $&mean_tail" >> standby_devices_supply.dat

* switching nodes at both ends of the window
let wave_tail = v(xdut.tail)
let wave_p = v(xdut.p)
let wave_q = v(xdut.q)
let wave_outp = v(outp)
let wave_outn = v(outn)
echo node start stop change > standby_devices_nodes.dat
foreach node tail p q outp outn
  meas tran start_level find wave_$node at=$&start
  let finish = wave_{$node}[length(time) - 1]
  let change = finish - start_level
  echo "$node $&start_level $&finish $&change" >> standby_devices_nodes.dat
  strcmp differs $node tail
  if $differs = 0
    set tail_start = "$&start_level"
    set tail_stop = "$&finish"
  end
end
set tail_mean = "$&mean_tail"

* device currents at the end of the run, then settled
foreach state end op
  strcmp differs $state op
  if $differs = 0
    op
  end
  echo device $quantities > standby_devices_{$state}.dat
  foreach transistor $devices
    set row = "m.xdut.$transistor"
    foreach quantity $quantities
      let value = @m.xdut.{$transistor}[{$quantity}]
      set row = "$row $&value"
    end
    echo "$row" >> standby_devices_{$state}.dat
  end
end
let op_supply = -i(vvdd)
let op_tail = v(xdut.tail)
echo "op_supply $&op_supply" >> standby_devices_supply.dat
echo "op_tail $&op_tail" >> standby_devices_supply.dat

* charge per volt of the driven node that each held source takes, in F
* TAIL's capacitance changes across the window, so TAIL is driven at five levels over its range. The other
* nodes are driven with TAIL at its mean.
set held = ( tail p q outp outn inp inn clk vdd vss )
echo driven tail_level c_tail c_p c_q c_outp c_outn c_inp c_inn c_clk c_vdd c_vss > standby_devices_caps.dat
foreach step 0 1 2 3 4
  let level = $tail_start + $step * ($tail_stop - $tail_start) / 4
  alter vhtail dc=$&level
  alter vhtail acmag=1
  set row = "tail $&level"
  ac lin 1 1meg 1meg
  let w = 2*pi*frequency
  foreach node $held
    let charge = -imag(i(vh$node))/w
    set row = "$row $&charge"
  end
  echo "$row" >> standby_devices_caps.dat
  alter vhtail acmag=0
end
alter vhtail dc=$tail_mean
foreach driven p q outp outn
  alter vh$driven acmag=1
  set row = "$driven $tail_mean"
  ac lin 1 1meg 1meg
  let w = 2*pi*frequency
  foreach node $held
    let charge = -imag(i(vh$node))/w
    set row = "$row $&charge"
  end
  echo "$row" >> standby_devices_caps.dat
  alter vh$driven acmag=0
end

* the simulator adds gmin (1e-12 S by default) across every junction, so its share is read at a lower value
let low_gmin = 1e-18
echo "low_gmin $&low_gmin" >> standby_devices_supply.dat
option gmin=$&low_gmin
op
let low_gmin_supply = -i(vvdd)
echo "low_gmin_supply $&low_gmin_supply" >> standby_devices_supply.dat
.endc
.end

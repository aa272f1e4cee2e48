headroom: smallest saturation margin of ota-a and ota-b and the switch overdrive, both phases, both ends of the input
.include cells/channel.sp

vdd vdd 0 {vdd}
iref vdd iref 20u
vclk clk 0 pulse(0 {vdd} 2n 200p 200p 12.3n 25n)
vtrack track 0 {vdd}
vsel sel 0 0
vid idiff 0 -80u

* sense mirror with its source impedance
binp inp 0 i = 50u + 0.5*v(idiff)
rinp inp 0 100k
cinp inp 0 1p
binn inn 0 i = 50u - 0.5*v(idiff)
rinn inn 0 100k
cinn inn 0 1p

* adc input stages and test pad
xadcp adcp adcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcp adcp 0 0.3p
xadcn adcn adcn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadcn adcn 0 0.3p
vpad pad 0 1.0
rpad pad test 1k
cpad test 0 5p

xdut vdd 0 iref inp inn adcp adcn test clk track sel sel channel

.control
set num_threads=1
let headroom = 1
let overdrive = 10

* input -80u
alter vid dc = -80u
tran 50p 88n
foreach dev xa_b0 xa_b1 xa_b4 xa_b6 xa_5 xa_6 xa_7 xa_8 xa_9 xa_10 xb_b0 xb_b1 xb_b4 xb_b6 xb_5 xb_6 xb_7 xb_8 xb_9 xb_10
  set path = "m.xdut.xcore.xzvs.$dev"
  let margin = @{$path}.msky130_fd_pr__nfet_01v8[vds] - @{$path}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < headroom
    let headroom = margin
  end
end
foreach dev xa_b2 xa_b3 xa_b5 xa_t xa_11 xa_12 xb_b2 xb_b3 xb_b5 xb_t xb_11 xb_12
  set path = "m.xdut.xcore.xzvs.$dev"
  let margin = @{$path}.msky130_fd_pr__pfet_01v8[vds] - @{$path}.msky130_fd_pr__pfet_01v8[vdsat]
  if margin < headroom
    let headroom = margin
  end
end
foreach dev xa_1 xa_2 xa_3 xa_4 xb_1 xb_2 xb_3 xb_4
  set path = "m.xdut.xcore.xzvs.$dev"
  let margin = @{$path}.msky130_fd_pr__pfet_01v8_lvt[vds] - @{$path}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if margin < headroom
    let headroom = margin
  end
end
foreach dev xmsp xmsn
  set path = "m.xdut.xcore.xzvs.$dev"
  let drive = @{$path}.msky130_fd_pr__nfet_01v8_lvt[vgs] - @{$path}.msky130_fd_pr__nfet_01v8_lvt[vth]
  if drive < overdrive
    let overdrive = drive
  end
end
tran 50p 98n
foreach dev xa_b0 xa_b1 xa_b4 xa_b6 xa_5 xa_6 xa_7 xa_8 xa_9 xa_10 xb_b0 xb_b1 xb_b4 xb_b6 xb_5 xb_6 xb_7 xb_8 xb_9 xb_10
  set path = "m.xdut.xcore.xzvs.$dev"
  let margin = @{$path}.msky130_fd_pr__nfet_01v8[vds] - @{$path}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < headroom
    let headroom = margin
  end
end
foreach dev xa_b2 xa_b3 xa_b5 xa_t xa_11 xa_12 xb_b2 xb_b3 xb_b5 xb_t xb_11 xb_12
  set path = "m.xdut.xcore.xzvs.$dev"
  let margin = @{$path}.msky130_fd_pr__pfet_01v8[vds] - @{$path}.msky130_fd_pr__pfet_01v8[vdsat]
  if margin < headroom
    let headroom = margin
  end
end
foreach dev xa_1 xa_2 xa_3 xa_4 xb_1 xb_2 xb_3 xb_4
  set path = "m.xdut.xcore.xzvs.$dev"
  let margin = @{$path}.msky130_fd_pr__pfet_01v8_lvt[vds] - @{$path}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if margin < headroom
    let headroom = margin
  end
end

* input 80u
alter vid dc = 80u
tran 50p 88n
foreach dev xa_b0 xa_b1 xa_b4 xa_b6 xa_5 xa_6 xa_7 xa_8 xa_9 xa_10 xb_b0 xb_b1 xb_b4 xb_b6 xb_5 xb_6 xb_7 xb_8 xb_9 xb_10
  set path = "m.xdut.xcore.xzvs.$dev"
  let margin = @{$path}.msky130_fd_pr__nfet_01v8[vds] - @{$path}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < headroom
    let headroom = margin
  end
end
foreach dev xa_b2 xa_b3 xa_b5 xa_t xa_11 xa_12 xb_b2 xb_b3 xb_b5 xb_t xb_11 xb_12
  set path = "m.xdut.xcore.xzvs.$dev"
  let margin = @{$path}.msky130_fd_pr__pfet_01v8[vds] - @{$path}.msky130_fd_pr__pfet_01v8[vdsat]
  if margin < headroom
    let headroom = margin
  end
end
foreach dev xa_1 xa_2 xa_3 xa_4 xb_1 xb_2 xb_3 xb_4
  set path = "m.xdut.xcore.xzvs.$dev"
  let margin = @{$path}.msky130_fd_pr__pfet_01v8_lvt[vds] - @{$path}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if margin < headroom
    let headroom = margin
  end
end
foreach dev xmsp xmsn
  set path = "m.xdut.xcore.xzvs.$dev"
  let drive = @{$path}.msky130_fd_pr__nfet_01v8_lvt[vgs] - @{$path}.msky130_fd_pr__nfet_01v8_lvt[vth]
  if drive < overdrive
    let overdrive = drive
  end
end
tran 50p 98n
foreach dev xa_b0 xa_b1 xa_b4 xa_b6 xa_5 xa_6 xa_7 xa_8 xa_9 xa_10 xb_b0 xb_b1 xb_b4 xb_b6 xb_5 xb_6 xb_7 xb_8 xb_9 xb_10
  set path = "m.xdut.xcore.xzvs.$dev"
  let margin = @{$path}.msky130_fd_pr__nfet_01v8[vds] - @{$path}.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < headroom
    let headroom = margin
  end
end
foreach dev xa_b2 xa_b3 xa_b5 xa_t xa_11 xa_12 xb_b2 xb_b3 xb_b5 xb_t xb_11 xb_12
  set path = "m.xdut.xcore.xzvs.$dev"
  let margin = @{$path}.msky130_fd_pr__pfet_01v8[vds] - @{$path}.msky130_fd_pr__pfet_01v8[vdsat]
  if margin < headroom
    let headroom = margin
  end
end
foreach dev xa_1 xa_2 xa_3 xa_4 xb_1 xb_2 xb_3 xb_4
  set path = "m.xdut.xcore.xzvs.$dev"
  let margin = @{$path}.msky130_fd_pr__pfet_01v8_lvt[vds] - @{$path}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if margin < headroom
    let headroom = margin
  end
end

let headroom_mv = 1e3*headroom
let ms_overdrive_v = overdrive
echo "headroom_mv = $&headroom_mv"
echo "ms_overdrive_v = $&ms_overdrive_v"
.endc
.end

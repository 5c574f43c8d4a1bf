v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VMID at 0.65 VDD, stiff against the banks} -70 50 0 0 0.2 0.2 {}
C {blare/res.sym} 0 0 0 0 {name=R1 value=\{1.4k*res_scale\}}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VMID}
T {VMID at 0.65 VDD, stiff against the banks} 250 50 0 0 0.2 0.2 {}
C {blare/res.sym} 320 0 0 0 {name=R2 value=\{2.6k*res_scale\}}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=VMID}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=VSS}
T {holds VMID against bank kick} 570 50 0 0 0.2 0.2 {}
C {blare/cap.sym} 640 0 0 0 {name=C1 value=\{50f*cap_scale\}}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=VMID}
C {lab_pin.sym} 640 30 0 1 {name=l6 lab=VSS}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VMID}
C {iopin.sym} -400 -200 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSS}

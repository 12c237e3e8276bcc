.subckt mixer_port src out vss
XR src out vss rppd w=2u l=15.4u b=0      ; 2 kOhm
XC out vss cap_cmim w=18.2u l=18.2u       ; 0.5 pF
.ends mixer_port

.subckt adc_port in vss
XR in sample vss rppd w=4u l=7.45u b=0    ; 500 Ohm switch
XC sample vss cap_cmim w=25.7u l=25.7u    ; 1 pF sampling capacitor
.ends adc_port

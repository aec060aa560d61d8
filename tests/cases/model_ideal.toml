# Ideal DVCCs between the nominal passives, with only the ADC's 0.2 pF on VOUT, and every noise off
# but that of R1 to R3

temperature = "27 degC"

[passives]
r1 = "10 kOhm"
r2 = "10 kOhm"
r3 = "10 kOhm"
c1 = "4 pF"
c2 = "4 pF"
r_end_capacitance = 0

[nodes]
a_capacitance = 0
a_resistance = "1e30 Ohm"
b_capacitance = 0
b_resistance = "1e30 Ohm"
vout_capacitance = 0
vout_resistance = "1e30 Ohm"
adc_capacitance = "200 fF"
x1_capacitance = 0
x2_capacitance = 0

[dvcc1]
alpha = {dc = 1.0, zeros = [], poles = []}
r_x = 0
c_x = 0
c_y = 0
noise = 0
noise_corner = 0
x_noise = 0
x_noise_corner = 0

[dvcc1.z1]
beta = {dc = 1.0, zeros = [], poles = []}
r_z = "1e30 Ohm"
c_z = 0
noise = 0
noise_corner = 0

[dvcc1.z2]
beta = {dc = 1.0, zeros = [], poles = []}
r_z = "1e30 Ohm"
c_z = 0
noise = 0
noise_corner = 0

[dvcc1.zn]
beta = {dc = 1.0, zeros = [], poles = []}
r_z = "1e30 Ohm"
c_z = 0
noise = 0
noise_corner = 0

[dvcc2]
alpha = {dc = 1.0, zeros = [], poles = []}
r_x = 0
c_x = 0
c_y = 0
noise = 0
noise_corner = 0
x_noise = 0
x_noise_corner = 0

[dvcc2.zn]
beta = {dc = 1.0, zeros = [], poles = []}
r_z = "1e30 Ohm"
c_z = 0
noise = 0
noise_corner = 0

* Sensor plate and finger: Cf through the finger's 500 kOhm, beside the plate's own Cp0
.subckt didtra_plate PLATE cf=15f cp0=30f
cp0 PLATE 0 {cp0}
cf PLATE finger {cf}
rfinger finger 0 500k
.ends

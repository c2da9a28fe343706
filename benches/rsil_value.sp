* rsil_value: DC resistance of the reference's degeneration rsil (w=0.5u l=580u)
vtest top 0 0.1
xr top 0 0 rsil w=0.5u l=580u b=0

.control
op
let resistance_kohm = -0.1 / i(vtest) / 1e3
echo "resistance_kohm = $&resistance_kohm"
.endc
.end

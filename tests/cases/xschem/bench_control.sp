* Bench control text for tests/xschem.test
.control
set num_threads=1
op
* Read the stage at {in} with "iin" from the .param block, path a\b
let vin = v(in)
let vsup = v(vdd)
let rload = @rin[resistance]
if vin > 0
  echo "vin is positive: $&vin V on {in}"
	print vin
else
  echo "vin is not positive"
end

print vsup
print rload
.endc

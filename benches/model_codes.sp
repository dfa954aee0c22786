maypole-ref against its model: codes at 27 C

.include ../spice/bgr_top.spice
.include ref_pins.inc

.control
set num_threads=1
.include op_fallback.ctl
setplot const
let supply = @vdd[dc]
option temp=27
let vout = -1 + 0*vector(16)
let sense = -1 + 0*vector(16)

* CODES THAT EXPOSE THE PIN ORDER
* each a fresh operating point, in a deck of its own so that it runs beside the trim search
foreach point_code 0 1 2 4 8 15
  let search_code = $point_code
  .include trim_point.ctl
  let point_v = vout[search_code]
  echo "point 27 $point_code $&point_v"
end

.endc

.end

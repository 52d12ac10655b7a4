# ---------------------------------------------------------------------------
# capm10.drc    MIM capacitors straddling layers below them (capm.10)
# ---------------------------------------------------------------------------
# Run by capm10.tcl as klayout -b -r capm10.drc -rd input=FILE.gds. Every
# line printed to stdout starts with "capm10", and the last one is
# "capm10 done".

def fail(message)
  raise "capm10.drc: #{message}"
end

$input or fail("no input given")
File.readable?($input) or fail("cannot read #{$input}")

threads(1)
flat

# KLayout refuses a file with more than one top cell, which would otherwise
# leave all but one unchecked
source($input)

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

capacitors = {
  "capm"  => polygons(89, 44),
  "cap2m" => polygons(97, 44)
}

below = {
  "nwell" => polygons(64, 20),
  "diff"  => polygons(65, 20),
  "tap"   => polygons(65, 44),
  "poly"  => polygons(66, 20),
  "li1"   => polygons(67, 20),
  "met1"  => polygons(68, 20)
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
# A capacitor straddles a layer when it shares some of its area with the
# layer but does not lie wholly inside it. Both sides are merged first, so
# that abutting shapes from different cells count as one.

unit = source.layout.dbu

def box_text(box, unit)
  [box.left, box.bottom, box.right, box.top].map { |value| format("%.3f", value * unit) }.join(" ")
end

capacitors.each do |cap_name, cap_layer|
  caps = cap_layer.merged
  caps.data.each do |polygon|
    puts "capm10 capacitor #{cap_name} #{box_text(polygon.bbox, unit)}"
  end

  below.each do |layer_name, layer|
    plain = layer.merged
    caps.overlapping(plain).not_inside(plain).data.each do |polygon|
      shared = plain.data & RBA::Region.new(polygon)
      puts "capm10 straddle #{cap_name} #{layer_name} #{box_text(polygon.bbox, unit)} #{box_text(shared.bbox, unit)}"
    end
  end
end

puts "capm10 done"
$stdout.flush

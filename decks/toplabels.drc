# Yarq top-level label deck (KLayout DRC script, Ruby): the port labels of a routed block.
#
#   klayout -b -r decks/toplabels.drc -rd input=X.gds -rd report=OUT.lyrdb -rd ports="NAME:LAYER NAME ..."
#           [-rd topcell=NAME] [-rd map=sg13g2.map] [-rd supplies=VDD,VSS] [-rd summary=OUT.txt]
#
# ports: the block's top-level ports, blank-separated, each NAME:LAYER (LAYER = the LEF/DEF layer of its
#        pin shape, from the DEF PINS section) or NAME alone (Verilog ports: any pin layer). A bus bit
#        is written as in the GDS text, e.g. A[3].
# map:   the layer map the flow streamed with (default: the kit platform's sg13g2.map of ORFS); the pin
#        purpose of LAYER is its 'LAYER PIN,LEFPIN l d' line, its text purpose the 'NAME LAYER/PIN l d' line.
# Only shapes and texts of the top cell itself are read (cells' own pins and labels are not ports).
# Violations go to the report under the rule's name; one summary line
# "TOPLABELS <top> items=N port_label=n label_on_pin=n label_no_port=n supply_label=n ports=P labels=L time_s=T"
# is printed and written to $summary if given.

t_start = Time.now

raise "toplabels: -rd input=FILE.gds is required" unless $input
raise "toplabels: -rd report=OUT.lyrdb is required" unless $report
raise "toplabels: #{$input}: no such file" unless File.exist?($input)
raise "toplabels: -rd ports=... is required" unless $ports

# ---------------------------------------------------------------- layer map (pin and text purposes)
map_path = ($map && !$map.empty?) ? $map :
  File.join(ENV["FLOW_HOME"] || "/opt/orfs/flow", "platforms", "ihp-sg13g2", "sg13g2.map")
raise "toplabels: layer map #{map_path}: no such file" unless File.exist?(map_path)
PIN_OF = {}    # layer name -> [l, d] of its pin purpose
TEXT_OF = {}   # layer name -> [l, d] of its text purpose
File.readlines(map_path).each do |line|
  w = line.sub(/#.*/, "").split
  next unless w.size == 4 && w[2] =~ /\A\d+\z/ && w[3] =~ /\A\d+\z/
  ld = [w[2].to_i, w[3].to_i]
  if w[0] == "NAME" && w[1] =~ %r{\A(.+)/PIN\z}
    TEXT_OF[$1] = ld
  elsif w[1].split(",").include?("PIN") && !w[1].split(",").include?("NET")
    PIN_OF[w[0]] = ld if w[1].split(",").include?("LEFPIN")
  end
end
LAYERS = TEXT_OF.keys.select { |n| PIN_OF.key?(n) }
raise "toplabels: #{map_path}: no layer with both a PIN and a NAME line" if LAYERS.empty?

SUPPLIES = ($supplies || "VDD,VSS").split(",").map(&:strip).reject(&:empty?)
PORTS = {}     # name -> layer name or nil
$ports.to_s.split.each do |tok|
  name, layer = tok.split(":", 2)
  raise "toplabels: port #{name}: layer #{layer} has no pin/text purpose in #{map_path}" if layer && !LAYERS.include?(layer)
  PORTS[name] = layer
end

# ---------------------------------------------------------------- layout
probe = RBA::Layout.new
probe.read($input)
top_name = ($topcell && !$topcell.empty?) ? $topcell : probe.cell(probe.each_top_cell.first).name
source($input, top_name)
LY = source.layout
TOP = LY.cell(top_name)
raise "toplabels: no cell #{top_name} in #{$input}" unless TOP
dbu = LY.dbu

PINS = {}      # layer name -> Region of top-level pin shapes
TEXTS = []     # [string, layer name, RBA::Point]
LAYERS.each do |n|
  li = LY.find_layer(*PIN_OF[n])
  PINS[n] = li ? RBA::Region.new(TOP.shapes(li)) : RBA::Region.new
  ti = LY.find_layer(*TEXT_OF[n])
  next unless ti
  TOP.shapes(ti).each do |s|
    next unless s.is_text?
    t = s.text
    TEXTS << [t.string, n, RBA::Point.new(t.x, t.y)]
  end
end

# ---------------------------------------------------------------- report
RDB = RBA::ReportDatabase.new("toplabels")
RDB.generator = "decks/toplabels.drc"
RDB.original_file = $input
RDB.top_cell_name = top_name
TO_UM = RBA::CplxTrans.new(dbu)
RC = RDB.create_cell(top_name)
CATS = {}
COUNT = Hash.new(0)
def tl_rule(name, text)
  c = RDB.create_category(name)
  c.description = text
  CATS[name] = c
end
def tl_flag(rname, box, why)
  it = RDB.create_item(RC.rdb_id, CATS[rname].rdb_id)
  it.add_value(RBA::Polygon.new(box).transformed(TO_UM))
  it.add_value(why)
  COUNT[rname] += 1
end
def tl_mark(pt, r = 50)
  RBA::Box.new(pt.x - r, pt.y - r, pt.x + r, pt.y + r)
end
def tl_ld(pair) = pair.join("/")
BBOX = TOP.bbox.empty? ? RBA::Box.new(0, 0, 1, 1) : TOP.bbox

# ---------------------------------------------------------------- rules
# port_label: each port has exactly one top-level label with its name on the text purpose of its pin layer.
tl_rule("port_label", "each port has exactly one top-level label with its name on the text purpose (map NAME) of the layer its pin shape is on")
PORTS.each do |name, layer|
  hits = TEXTS.select { |s, n, _| s == name && (layer.nil? || n == layer) }
  next if hits.size == 1
  where = layer ? "#{layer} text #{tl_ld(TEXT_OF[layer])}" : "any pin layer's text purpose"
  if hits.empty?
    elsewhere = TEXTS.select { |s, _, _| s == name }.map { |_, n, _| "#{n} #{tl_ld(TEXT_OF[n])}" }
    tl_flag("port_label", BBOX, "port #{name}: no label on #{where}" + (elsewhere.empty? ? "" : " (found on #{elsewhere.join(', ')})"))
  else
    hits.each { |_, n, p| tl_flag("port_label", tl_mark(p), "port #{name}: #{hits.size} labels on #{where}") }
  end
end

# label_on_pin: each top-level label lies on (inside or on the edge of) a top-level pin shape of its layer.
tl_rule("label_on_pin", "each top-level label on a text purpose (n/25) lies on a top-level pin shape of the same layer (map PIN purpose)")
TEXTS.each do |s, n, p|
  on = PINS[n].each.any? { |poly| poly.inside?(p) }
  tl_flag("label_on_pin", tl_mark(p), "label #{s} on #{tl_ld(TEXT_OF[n])} at (#{p.x * dbu}, #{p.y * dbu}) is on no #{n} pin shape #{tl_ld(PIN_OF[n])}") unless on
end

# label_no_port: no top-level label whose name is neither a port nor a supply.
tl_rule("label_no_port", "no top-level label on a text purpose names something that is not a port (or a supply, -rd supplies)")
TEXTS.each do |s, n, p|
  next if PORTS.key?(s) || SUPPLIES.include?(s)
  tl_flag("label_no_port", tl_mark(p), "label #{s} on #{tl_ld(TEXT_OF[n])}: no port of that name")
end

# supply_label: VDD and VSS (-rd supplies) are labelled.
tl_rule("supply_label", "each supply (VDD, VSS; -rd supplies) has a top-level label on a text purpose")
SUPPLIES.each do |s|
  tl_flag("supply_label", BBOX, "supply #{s}: no top-level label") unless TEXTS.any? { |t, _, _| t == s }
end

# ---------------------------------------------------------------- summary
RDB.save($report)
total = COUNT.values.sum
line = "TOPLABELS #{top_name} items=#{total}" + CATS.keys.map { |r| " #{r}=#{COUNT[r]}" }.join +
       format(" ports=%d labels=%d time_s=%.2f", PORTS.size, TEXTS.size, Time.now - t_start)
puts line
File.write($summary, line + "\n") if $summary

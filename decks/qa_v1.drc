# Yarq QA deck v1 (KLayout DRC script, Ruby). Template rules that the kit's DRC deck does not check.
#
#   klayout -b -r decks/qa_v1.drc -rd input=X.gds [-rd topcell=NAME] -rd report=OUT.lyrdb
#           [-rd tech=tech/yarq.tech] [-rd KEY=VALUE ...] [-rd tap_cells=TAP,...] [-rd summary=OUT.txt]
#
# Template numbers come from tech/yarq.tech (the generator's table); any key of that table can be
# overridden with -rd KEY=VALUE (e.g. the kit's 3.78 um template, see docs/kit-qa-v1.md). Two keys
# the table does not hold yet default to the generator's construction: nwell_side_offset_nm and
# psd_side_offset_nm (how far NWell / pSD reach beyond the left/right boundary; 0 = on it).
#
# Cells: the top cell and every cell below it (all cells when topcell is not given) are checked.
#   std cell = a cell with its own prBoundary shape: rules boundary, rail_width, pin_on_track,
#              well_edges, pin_label, offgrid, on the cell flattened from itself.
#   array    = a cell with instances and no prBoundary of its own (a row, an abutment array, a
#              block): rules rail_width (on every placed cell's boundary, so abutment is checked),
#              tap_distance, offgrid (own shapes and placements).
# Violations go to the report under the rule's name, in the cell they were found in; a one-line
# count per cell and rule is printed ("QA cell rule=n ...") and written to $summary if given.

t_start = Time.now

# ---------------------------------------------------------------- template table
tech_path = $tech || File.join(File.dirname(File.dirname(File.expand_path(__FILE__))), "tech", "yarq.tech")
TECH = {}
LAYERS = {}
File.readlines(tech_path).each do |line|
  w = line.sub(/#.*/, "").split
  next if w.empty?
  if w[0] == "layer"
    LAYERS[w[1]] = [w[2].to_i, w[3].to_i]
  elsif w[1] =~ /\A-?\d+\z/
    TECH[w[0]] = w[1].to_i
  else
    TECH[w[0]] = w[1]
  end
end
# Keys the table does not hold (yet): the generator draws NWell and pSD edge to edge.
{ "nwell_side_offset_nm" => 0, "psd_side_offset_nm" => 0 }.each { |k, v| TECH[k] = v unless TECH.key?(k) }
# -rd KEY=VALUE overrides (values in nm).
TECH.keys.each do |k|
  next unless global_variables.include?("$#{k}".to_sym)
  v = eval("$#{k}")
  next if v.nil?
  raise "qa_v1: -rd #{k}=#{v}: not an integer (nm)" unless v.to_s =~ /\A-?\d+\z/
  TECH[k] = v.to_s.to_i
end
TAP_CELLS = ($tap_cells || "TAP").split(",").map(&:strip)

raise "qa_v1: -rd input=FILE.gds is required" unless $input
raise "qa_v1: -rd report=OUT.lyrdb is required" unless $report

# ---------------------------------------------------------------- layout and cells to check
probe = RBA::Layout.new
probe.read($input)
top_name = ($topcell && !$topcell.empty?) ? $topcell : probe.cell(probe.each_top_cell.first).name
source($input, top_name)
LY = source.layout
raise "qa_v1: no cell #{$topcell} in #{$input}" if $topcell && !$topcell.empty? && !LY.cell($topcell)
dbu = LY.dbu
NM = lambda { |v| (v * 0.001 / dbu).round }   # template nm -> database units

if $topcell && !$topcell.empty?
  t = LY.cell($topcell)
  CHECK = [t.cell_index] + t.called_cells
else
  CHECK = LY.each_cell.map(&:cell_index)
end

def qa_li_of(name)
  l, d = LAYERS.fetch(name)
  LY.find_layer(l, d)
end
LI = {}
%w(Metal1 Metal1.pin Metal1.text NWell pSD prBoundary GatPoly Cont Activ).each { |n| LI[n] = qa_li_of(n) }
LI["Via1"] = LY.find_layer(19, 0)
LI["Metal2"] = LY.find_layer(10, 0)

def qa_rec(cell, name)
  li = LI[name]
  li ? RBA::Region.new(cell.begin_shapes_rec(li)) : RBA::Region.new
end

# ---------------------------------------------------------------- report
RDB = RBA::ReportDatabase.new("qa_v1")
RDB.generator = "decks/qa_v1.drc"
RDB.original_file = $input
RDB.top_cell_name = top_name
TO_UM = RBA::CplxTrans.new(dbu)
CATS = {}
COUNT = Hash.new { |h, k| h[k] = Hash.new(0) }
def qa_polys(region)
  out = []
  region.each { |p| out << p }
  out
end
def qa_rule(name, text)
  c = RDB.create_category(name)
  c.description = text
  CATS[name] = c
end
def qa_flag(cell, rname, geo, why)
  rc = RDB.cell_by_qname(cell.name) || RDB.create_cell(cell.name)
  it = RDB.create_item(rc.rdb_id, CATS[rname].rdb_id)
  g = geo.is_a?(RBA::Box) ? RBA::Polygon.new(geo) : geo
  if g.is_a?(RBA::Polygon) then it.add_value(g.transformed(TO_UM))
  elsif g.is_a?(RBA::Edge) then it.add_value(g.transformed(TO_UM))
  elsif g.is_a?(RBA::EdgePair) then it.add_value(g.transformed(TO_UM))
  end
  it.add_value(why)
  COUNT[cell.name][rname] += 1
end
def qa_mark(pt, r = 10)
  RBA::Box.new(pt.x - r, pt.y - r, pt.x + r, pt.y + r)
end

H = NM.call(TECH["row_height_nm"])
SITE = NM.call(TECH["site_width_nm"])
P1 = NM.call(TECH["m1_track_pitch_nm"])
P2 = NM.call(TECH["m2_track_pitch_nm"])
HW2 = NM.call(TECH["rail_width_nm"])    # full rail width
G = NM.call(TECH["grid_nm"])
M1S = NM.call(TECH["m1_space_nm"])

# ---------------------------------------------------------------- rules
# boundary: every std cell has one prBoundary (189/4) box, a whole number of sites wide and one row high.
qa_rule("boundary", "prBoundary (189/4) exists, one box, width = k * site_width_nm, height = row_height_nm")
def qa_check_boundary(cell, own)
  if own.is_empty?
    qa_flag(cell, "boundary", cell.bbox.empty? ? RBA::Box.new(0, 0, 1, 1) : cell.bbox, "no prBoundary (189/4) in a cell without instances")
    return nil
  end
  polys = qa_polys(own)
  qa_flag(cell, "boundary", polys[1], "#{polys.size} prBoundary shapes, want one") if polys.size > 1
  b = polys[0].bbox
  qa_flag(cell, "boundary", polys[0], "prBoundary is not a rectangle") unless polys[0].is_box?
  qa_flag(cell, "boundary", b, "height #{b.height} nm, template row height #{H}") if b.height != H
  qa_flag(cell, "boundary", b, "width #{b.width} nm is not a whole number of #{SITE} nm sites") if b.width <= 0 || b.width % SITE != 0
  b
end

# rail_width: VSS/VDD Metal1 rails exactly rail_width_nm wide, centred on the bottom/top boundary, over the whole cell and at every abutment (no gap, notch or narrowing at an edge).
qa_rule("rail_width", "Metal1 rails exactly rail_width_nm wide on the boundary's bottom/top edge along the whole cell; continuous at abutment")
def qa_check_rails(cell, boxes, m1)
  half = HW2 / 2
  bands = RBA::Region.new
  probes = RBA::Region.new
  boxes.each do |b, _|
    [b.bottom, b.top].each do |yc|
      bands.insert(RBA::Box.new(b.left, yc - half, b.right, yc + half))
      # Cross-section just inside the left and right edge.
      probes.insert(RBA::Box.new(b.left, yc - half - M1S, b.left + G, yc + half + M1S))
      probes.insert(RBA::Box.new(b.right - G, yc - half - M1S, b.right, yc + half + M1S))
    end
  end
  zone = m1 & bands.sized(0, half + M1S, 2)
  (bands - zone).each { |p| qa_flag(cell, "rail_width", p, "rail gap/notch: Metal1 missing inside the #{HW2} nm rail band at y=#{p.bbox.center.y}") }
  ((zone & probes) ^ (bands & probes)).each do |p|
    qa_flag(cell, "rail_width", p, "rail cross-section at a cell edge (x=#{p.bbox.left}..#{p.bbox.right}) is not exactly #{HW2} nm centred on the boundary")
  end
  # Along a row, the rails of placed cells form one stretch (a gap between cells breaks the rail).
  rows = Hash.new { |h, k| h[k] = [] }
  bands.merged.each { |p| bb = p.bbox; rows[[bb.bottom, bb.top]] << bb }
  rows.each do |(y0, y1), list|
    list.sort_by!(&:left)
    list.each_cons(2) do |a, b|
      qa_flag(cell, "rail_width", RBA::Box.new(a.right, y0, b.left, y1), "rail gap between placed cells, x=#{a.right}..#{b.left}") if b.left > a.right
    end
  end
end

def qa_rail_pin?(poly, b)
  bb = poly.bbox
  [b.bottom, b.top].any? { |yc| bb.bottom <= yc && bb.top >= yc }
end

# pin_on_track: every non-rail Metal1 pin (8/2) is a rectangle whose centre line holds a crossing of y = k*m1_track_pitch_nm and x = k*m2_track_pitch_nm (a square pin: centred on it).
qa_rule("pin_on_track", "non-rail Metal1 pin (8/2) centred on a crossing of y = k*m1_track_pitch_nm and x = k*m2_track_pitch_nm")
def qa_check_pins(cell, b, pins)
  # Tracks count from the boundary's lower-left corner. Rails = pins crossing the bottom/top boundary line.
  pins.each do |p|
    next if qa_rail_pin?(p, b)
    unless p.is_box?
      qa_flag(cell, "pin_on_track", p, "pin shape is not a rectangle")
      next
    end
    bb = p.bbox
    l, r, bo, t = bb.left - b.left, bb.right - b.left, bb.bottom - b.bottom, bb.top - b.bottom
    x_on = (l + r) % (2 * P2) == 0
    y_on = (bo + t) % (2 * P1) == 0
    x_cross = (r.div(P2) * P2) >= l      # a vertical track inside [l, r]
    y_cross = (t.div(P1) * P1) >= bo
    ok = if bb.width == bb.height then x_on && y_on
         elsif bb.width > bb.height then y_on && x_cross
         else x_on && y_cross
         end
    next if ok
    cx = (l + r) / 2.0
    cy = (bo + t) / 2.0
    qa_flag(cell, "pin_on_track", p, "pin centre (#{cx}, #{cy}) nm is off the #{P2} x #{P1} nm track crossings")
  end
end

# well_edges: NWell and the pSD over it span the whole cell: side edges on the left/right boundary at the template offset, lower edges at nwell_bottom_nm / psd_bottom_nm.
qa_rule("well_edges", "NWell / PMOS pSD side edges on the left/right boundary at the template offset; lower edges at nwell_bottom_nm / psd_bottom_nm")
def qa_check_wells(cell, b, nw, psd)
  # 'The pSD over it' = pSD polygons touching NWell (the PMOS implant); tie implants elsewhere are not held to it.
  # Offsets: nwell_side_offset_nm / psd_side_offset_nm beyond the boundary (0 in our template).
  if nw.is_empty?
    qa_flag(cell, "well_edges", b, "no NWell: the template's NWell spans the whole cell width")
    return
  end
  [["NWell", nw, NM.call(TECH["nwell_side_offset_nm"]), NM.call(TECH["nwell_bottom_nm"])],
   ["pSD", psd.interacting(nw), NM.call(TECH["psd_side_offset_nm"]), NM.call(TECH["psd_bottom_nm"])]].each do |name, reg, off, bottom|
    xl, xr, yb = b.left - off, b.right + off, b.bottom + bottom
    reg.edges.each do |e|
      if e.dx == 0 && e.x1 != xl && e.x1 != xr
        qa_flag(cell, "well_edges", e, "#{name} side edge at x=#{e.x1 - b.left}, template #{-off} or #{b.width + off}")
      elsif e.dy == 0 && e.dx < 0 && e.y1 != yb
        qa_flag(cell, "well_edges", e, "#{name} lower edge at y=#{e.y1 - b.bottom}, template #{bottom}")
      elsif e.dx != 0 && e.dy != 0
        qa_flag(cell, "well_edges", e, "#{name} edge is not Manhattan")
      end
    end
  end
end

# pin_label: each pin shape (8/2) holds a Metal1 text (8/25), each text sits on a pin shape, no two distinct pin nets share a label except the rails.
qa_rule("pin_label", "each Metal1 pin holds an 8/25 text, each 8/25 text is on a pin, no two distinct pin nets share a label (rails excepted)")
def qa_texts_of(cell)
  out = []
  li = LI["Metal1.text"]
  return out unless li
  it = cell.begin_shapes_rec(li)
  until it.at_end?
    s = it.shape
    if s.is_text?
      tx = s.text.transformed(it.trans)
      out << [RBA::Point.new(tx.x, tx.y), tx.string]
    end
    it.next
  end
  out
end

class Nets  # union-find over conducting polygons joined by Cont and Via1
  def initialize(layers, cuts)
    @nodes = []
    layers.each { |r| r.merged.each { |p| @nodes << p } }
    @parent = (0...@nodes.size).to_a
    cuts.each do |cut|
      cut.each do |c|
        cr = RBA::Region.new(c)
        hit = []
        @nodes.each_with_index { |p, i| hit << i if p.bbox.overlaps?(c.bbox) && !(cr & RBA::Region.new(p)).is_empty? }
        hit.each_cons(2) { |a, bb| union(a, bb) }
      end
    end
  end
  def find(i) = (@parent[i] == i ? i : (@parent[i] = find(@parent[i])))
  def union(a, b) = (@parent[find(a)] = find(b))
  def net_of(poly)   # the net of the first conductor overlapping poly
    pr = RBA::Region.new(poly)
    @nodes.each_with_index { |p, i| return find(i) if p.bbox.overlaps?(poly.bbox) && !(pr & RBA::Region.new(p)).is_empty? }
    nil
  end
end

def qa_check_labels(cell, b, pins)
  # Nets are traced through Metal1, Metal2, Via1, Cont, GatPoly and S/D diffusion (Activ minus GatPoly).
  # Rails (pins crossing the bottom/top boundary) may share their label across separate shapes.
  texts = qa_texts_of(cell)
  pins.each do |p|
    qa_flag(cell, "pin_label", p, "pin shape holds no Metal1 text (8/25)") unless texts.any? { |pt, _| p.inside?(pt) }
  end
  texts.each do |pt, s|
    qa_flag(cell, "pin_label", qa_mark(pt), "label '#{s}' sits on no pin shape") unless qa_polys(pins).any? { |p| p.inside?(pt) }
  end
  m1 = qa_rec(cell, "Metal1")
  poly = qa_rec(cell, "GatPoly")
  sd = qa_rec(cell, "Activ") - poly
  nets = Nets.new([m1, qa_rec(cell, "Metal2"), poly, sd], [qa_rec(cell, "Cont"), qa_rec(cell, "Via1")])
  by_label = Hash.new { |h, k| h[k] = {} }
  rail_labels = {}
  qa_polys(pins).each_with_index do |p, i|
    net = nets.net_of(p) || "pin#{i}"
    texts.each do |pt, s|
      next unless p.inside?(pt)
      by_label[s][net] = p
      rail_labels[s] = true if qa_rail_pin?(p, b)
    end
  end
  by_label.each do |s, nh|
    next if nh.size < 2 || rail_labels[s]
    nh.each_value { |p| qa_flag(cell, "pin_label", p, "label '#{s}' is on #{nh.size} distinct nets") }
  end
end

# offgrid: every vertex of every drawn shape, and every cell placement, lies on the kit's grid_nm grid.
qa_rule("offgrid", "every vertex on every drawn layer, and every placement, on the grid_nm grid")
def qa_check_grid(cell)
  LY.layer_indexes.each do |li|
    r = RBA::Region.new(cell.shapes(li))
    next if r.is_empty?
    r.merged_semantics = false
    info = LY.get_info(li)
    r.grid_check(G, G).each { |ep| qa_flag(cell, "offgrid", ep, "vertex off the #{G} nm grid on #{info.layer}/#{info.datatype}") }
  end
  cell.each_inst do |inst|
    t = inst.cplx_trans
    d = t.disp
    bad = (d.x.round % G != 0) || (d.y.round % G != 0) || (t.angle % 90 != 0) || t.mag != 1.0 ||
          (d.x - d.x.round).abs > 1e-6 || (d.y - d.y.round).abs > 1e-6
    next unless bad
    qa_flag(cell, "offgrid", inst.bbox, "placement of #{inst.cell.name} at #{d} is off the #{G} nm grid")
    if inst.is_regular_array?
      qa_flag(cell, "offgrid", inst.bbox, "array step off grid") if [inst.a.x, inst.a.y, inst.b.x, inst.b.y].any? { |v| v % G != 0 }
    end
  end
end

# tap_distance: in an array or block no placed cell is farther than tap_max_pitch_nm/2 from a TAP (by cell name) in its own row.
qa_rule("tap_distance", "in an array, no cell farther than tap_max_pitch_nm/2 from a TAP (by cell name) in its own row")
def qa_placed_boxes(cell)
  out = []
  li = LI["prBoundary"]
  return out unless li
  it = cell.begin_shapes_rec(li)
  it.min_depth = 1
  until it.at_end?
    out << [it.shape.polygon.transformed(it.trans).bbox, LY.cell(it.cell_index).name] unless it.shape.is_text?
    it.next
  end
  out
end
def qa_check_taps(cell, boxes)
  # TAPs are the placed cells named in -rd tap_cells (default TAP); distances are boundary to boundary.
  d = NM.call(TECH["tap_max_pitch_nm"]) / 2
  taps = RBA::Region.new
  others = RBA::Region.new
  others.merged_semantics = false   # keep one box per placed cell
  names = {}
  boxes.each do |b, n|
    if TAP_CELLS.include?(n) then taps.insert(b)
    else
      others.insert(b)
      names[[b.left, b.bottom, b.right, b.top]] = n
    end
  end
  far = others - taps.sized(d, 0, 2)   # TAP reach grows along the row only
  others.interacting(far).each do |p|
    b = p.bbox
    qa_flag(cell, "tap_distance", b, "#{names[[b.left, b.bottom, b.right, b.top]]} at x=#{b.left}..#{b.right}, y=#{b.bottom}: part farther than #{d} nm from a TAP in its row")
  end
end

# ---------------------------------------------------------------- run
kinds = Hash.new(0)
CHECK.each do |ci|
  cell = LY.cell(ci)
  own = LI["prBoundary"] ? RBA::Region.new(cell.shapes(LI["prBoundary"])) : RBA::Region.new
  COUNT[cell.name]   # every checked cell gets a summary line
  qa_check_grid(cell)
  if !own.is_empty? || cell.child_cells == 0
    kinds["std"] += 1
    b = qa_check_boundary(cell, own)
    next unless b
    m1 = qa_rec(cell, "Metal1")
    pins = qa_rec(cell, "Metal1.pin").merged
    qa_check_rails(cell, [[b, cell.name]], m1)
    qa_check_pins(cell, b, pins)
    qa_check_wells(cell, b, qa_rec(cell, "NWell"), qa_rec(cell, "pSD"))
    qa_check_labels(cell, b, pins)
  else
    kinds["array"] += 1
    boxes = qa_placed_boxes(cell)
    qa_check_rails(cell, boxes, qa_rec(cell, "Metal1"))
    qa_check_taps(cell, boxes)
  end
end

RDB.save($report)
lines = COUNT.keys.sort.map do |c|
  h = COUNT[c]
  "QA #{c} items=#{h.values.sum}" + CATS.keys.map { |r| h[r] > 0 ? " #{r}=#{h[r]}" : "" }.join
end
total = COUNT.values.map { |h| h.values.sum }.sum
lines << format("QA total items=%d cells=%d std=%d array=%d time_s=%.2f", total, CHECK.size, kinds["std"], kinds["array"], Time.now - t_start)
puts lines
File.write($summary, lines.join("\n") + "\n") if $summary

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
#              well_edges, pin_label, offgrid and the edge margins (edge_margin_active, _poly, _cont,
#              _metal1, _metal2, _via, _well), on the cell flattened from itself.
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
%w(Metal1 Metal1.pin Metal1.text NWell pSD prBoundary GatPoly Cont Activ Via1 Metal2).each { |n| LI[n] = qa_li_of(n) }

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

# well_edges: NWell and the pSD over it span the whole cell: side edges on the left/right boundary at the template offset, lower edges at nwell_bottom_nm / psd_bottom_nm (a tap's pSD band over its N+ tie, Activ without GatPoly: tap_top_psd_bottom_nm).
qa_rule("well_edges", "NWell / PMOS pSD side edges on the left/right boundary at the template offset; lower edges at nwell_bottom_nm / psd_bottom_nm")
def qa_check_wells(cell, b, nw, psd)
  # 'The pSD over it' = pSD polygons touching NWell (the PMOS implant); tie implants elsewhere are not held to it.
  # Offsets: nwell_side_offset_nm / psd_side_offset_nm beyond the boundary (0 in our template).
  if nw.is_empty?
    qa_flag(cell, "well_edges", b, "no NWell: the template's NWell spans the whole cell width")
    return
  end
  # A tap (ties: Activ and no GatPoly) has its pSD band over the N+ well tie, from tap_top_psd_bottom_nm.
  tap = qa_rec(cell, "GatPoly").is_empty? && !qa_rec(cell, "Activ").is_empty?
  [["NWell", nw, NM.call(TECH["nwell_side_offset_nm"]), NM.call(TECH["nwell_bottom_nm"])],
   ["pSD", psd.interacting(nw), NM.call(TECH["psd_side_offset_nm"]),
    NM.call(tap ? TECH["tap_top_psd_bottom_nm"] : TECH["psd_bottom_nm"])]].each do |name, reg, off, bottom|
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

# ---------------------------------------------------------------- edge margins (docs/template.md "Abutment margins")
# A cell's neighbour may be any cell, in R0/MY beside it or across the shared rail in the mirrored row (MX/R180)
# at any site offset. Each layer keeps from each edge of the cell the margin the template states, so that two
# neighbours' shapes keep the kit's spacing between them. Distances are from the prBoundary's edges, measured
# inward, per merged polygon. Half-spacing margins round up.
def qa_half(key) = (NM.call(TECH[key]) + 1) / 2
EDGE_NAMES = %w(left bottom right top)
def qa_edge_dist(b, bb) = [bb.left - b.left, bb.bottom - b.bottom, b.right - bb.right, b.top - bb.top]

# Flags each polygon of region closer to an edge than its margin: m = [left, bottom, right, top] in database
# units (nil: no margin there); why = the kit rule the margin protects, one text or one per edge.
def qa_margin_check(cell, rule, b, region, what, m, why)
  region.merged.each do |p|
    d = qa_edge_dist(b, p.bbox)
    bad = (0..3).select { |i| m[i] && d[i] < m[i] }
    next if bad.empty?
    txt = bad.map { |i| "#{d[i]} nm from the #{EDGE_NAMES[i]} edge (want >= #{m[i]})" }.join(", ")
    whys = why.is_a?(Array) ? bad.map { |i| why[i] }.uniq.join("; ") : why
    qa_flag(cell, rule, p, "#{what} #{txt}: #{whys}")
  end
end

# edge_margin_active: Activ >= side_margin_active_nm from the left/right edges and act_space_nm/2 from the bottom/top edges; transistor Activ (under GatPoly) >= n_active_min_bottom_nm from the bottom and row_height_nm - p_active_max_top_nm from the top.
qa_rule("edge_margin_active", "Activ >= side_margin_active_nm from the side edges, >= act_space_nm/2 from the bottom/top edges; transistor Activ >= n_active_min_bottom_nm from the bottom, >= row_height_nm - p_active_max_top_nm from the top")
def qa_check_margin_active(cell, b, act, poly)
  s, h = NM.call(TECH["side_margin_active_nm"]), qa_half("act_space_nm")
  side = "Act.b with the neighbour's Activ, pSD.d with a tie implant on the neighbour's edge"
  across = "Act.b with the Activ of the row across the rail"
  qa_margin_check(cell, "edge_margin_active", b, act, "Activ", [s, h, s, h], [side, across, side, across])
  qa_margin_check(cell, "edge_margin_active", b, act.interacting(poly), "transistor Activ",
                  [nil, NM.call(TECH["n_active_min_bottom_nm"]), nil, H - NM.call(TECH["p_active_max_top_nm"])],
                  [nil, "pSD.j from a tie implant of the row below", nil, "pSD.i inside the pSD reaching psd_top_ext_nm across"])
end

# edge_margin_poly: GatPoly >= poly_space_nm/2 from every edge.
qa_rule("edge_margin_poly", "GatPoly >= poly_space_nm/2 from every edge (Gat.b with the neighbour's poly)")
def qa_check_margin_poly(cell, b, poly)
  h = qa_half("poly_space_nm")
  qa_margin_check(cell, "edge_margin_poly", b, poly, "GatPoly", [h, h, h, h], "Gat.b with the neighbour's poly")
end

# edge_margin_cont: Cont >= cont_space_nm/2 from every edge.
qa_rule("edge_margin_cont", "Cont >= cont_space_nm/2 from every edge (Cnt.b with the neighbour's contacts)")
def qa_check_margin_cont(cell, b, cont)
  h = qa_half("cont_space_nm")
  qa_margin_check(cell, "edge_margin_cont", b, cont, "Cont", [h, h, h, h], "Cnt.b with the neighbour's contacts")
end

# edge_margin_metal1: Metal1 outside the rail bands >= m1_space_nm/2 from the left/right edges; Metal1 not joined to a rail >= rail_width_nm/2 + m1_space_nm from the bottom/top edges; no Metal1 beyond the side edges or the rails' outer edges.
qa_rule("edge_margin_metal1", "Metal1 outside the rails >= m1_space_nm/2 from the side edges; Metal1 not joined to a rail >= rail_width_nm/2 + m1_space_nm from the bottom/top edges; none beyond the side edges or the rails' outer edges")
def qa_check_margin_metal1(cell, b, m1)
  half = HW2 / 2
  d, tb = qa_half("m1_space_nm"), half + M1S
  bands = RBA::Region.new
  [b.bottom, b.top].each { |yc| bands.insert(RBA::Box.new(b.left, yc - half, b.right, yc + half)) }
  m1 = m1.merged
  # A strip along the whole cell width outside a band is a rail drawn too wide: rail_width's item, not this rule's.
  part = lambda { |r| qa_polys(r.merged).reject { |p| p.bbox.left <= b.left && p.bbox.right >= b.right } }
  outline = RBA::Region.new(RBA::Box.new(b.left, b.bottom - half, b.right, b.top + half))
  part.call(m1 - outline).each do |p|
    qa_flag(cell, "edge_margin_metal1", p, "Metal1 beyond the cell's side edges or its rails' outer edges: the neighbour's shapes lie there")
  end
  straps = RBA::Region.new
  part.call(m1.interacting(bands) - bands).each { |p| straps.insert(p) }
  qa_margin_check(cell, "edge_margin_metal1", b, straps, "Metal1 joined to a rail", [d, nil, d, nil],
                  "M1.b with the neighbour's Metal1")
  qa_margin_check(cell, "edge_margin_metal1", b, m1.not_interacting(bands), "Metal1", [d, tb, d, tb],
                  "M1.b with the neighbour's Metal1 beside it, and with the rail shared with the row across")
end

# edge_margin_metal2: Metal2 >= m2_space_nm/2 from every edge.
qa_rule("edge_margin_metal2", "Metal2 >= m2_space_nm/2 from every edge (M2.b with the neighbour's Metal2)")
def qa_check_margin_metal2(cell, b, m2)
  h = qa_half("m2_space_nm")
  qa_margin_check(cell, "edge_margin_metal2", b, m2, "Metal2", [h, h, h, h], "M2.b with the neighbour's Metal2")
end

# edge_margin_via: Via1 >= via1_space_nm/2 from every edge.
qa_rule("edge_margin_via", "Via1 >= via1_space_nm/2 from every edge (V1.b with the neighbour's Via1)")
def qa_check_margin_via(cell, b, via)
  h = qa_half("via1_space_nm")
  qa_margin_check(cell, "edge_margin_via", b, via, "Via1", [h, h, h, h], "V1.b with the neighbour's Via1")
end

# edge_margin_well: NWell top edge at row_height_nm + nwell_top_ext_nm, PMOS pSD (touching NWell) top edge at row_height_nm + psd_top_ext_nm; a tie implant (pSD off NWell) on a side edge or >= psd_space_nm from it, and >= psd_space_nm/2 from the bottom/top edges.
qa_rule("edge_margin_well", "NWell top edge at row_height_nm + nwell_top_ext_nm, PMOS pSD top edge at row_height_nm + psd_top_ext_nm; a tie implant (pSD off NWell) on a side edge or >= psd_space_nm from it, >= psd_space_nm/2 from the bottom/top edges")
def qa_check_margin_well(cell, b, nw, psd)
  [["NWell", nw, "nwell_top_ext_nm", "the mirrored row's NWell overlaps it (NW.b: no gap or notch across the VDD rail)"],
   ["PMOS pSD", psd.interacting(nw), "psd_top_ext_nm", "pSD.i around PFET gates; the row above keeps pSD.d1 from it"]].each do |name, reg, key, why|
    yt = b.top + NM.call(TECH[key])
    reg.merged.edges.each do |e|
      next unless e.dy == 0 && e.dx > 0 && e.y1 != yt   # upper edges of the (clockwise) hull
      qa_flag(cell, "edge_margin_well", e, "#{name} upper edge at y=#{e.y1 - b.bottom}, template #{yt - b.bottom} (#{key}): #{why}")
    end
  end
  off, sp, h = NM.call(TECH["psd_side_offset_nm"]), NM.call(TECH["psd_space_nm"]), qa_half("psd_space_nm")
  psd.merged.not_interacting(nw).each do |p|
    d = qa_edge_dist(b, p.bbox)
    bad = []
    [0, 2].each { |i| bad << "#{d[i]} nm from the #{EDGE_NAMES[i]} edge (want #{-off} or >= #{sp})" unless d[i] == -off || d[i] >= sp }
    [1, 3].each { |i| bad << "#{d[i]} nm from the #{EDGE_NAMES[i]} edge (want >= #{h})" if d[i] < h }
    next if bad.empty?
    qa_flag(cell, "edge_margin_well", p, "tie implant (pSD off NWell) #{bad.join(', ')}: pSD.b with the neighbour's pSD")
  end
end

def qa_check_edge_margins(cell, b, m1, nw, psd)
  poly = qa_rec(cell, "GatPoly")
  qa_check_margin_active(cell, b, qa_rec(cell, "Activ"), poly)
  qa_check_margin_poly(cell, b, poly)
  qa_check_margin_cont(cell, b, qa_rec(cell, "Cont"))
  qa_check_margin_metal1(cell, b, m1)
  qa_check_margin_metal2(cell, b, qa_rec(cell, "Metal2"))
  qa_check_margin_via(cell, b, qa_rec(cell, "Via1"))
  qa_check_margin_well(cell, b, nw, psd)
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
    nw, psd = qa_rec(cell, "NWell"), qa_rec(cell, "pSD")
    qa_check_wells(cell, b, nw, psd)
    qa_check_labels(cell, b, pins)
    qa_check_edge_margins(cell, b, m1, nw, psd)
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

#include "compile.h"

#include <limits>
#include <algorithm>
#include <map>
#include <set>
#include <stdexcept>

#include "../route/router.h"

namespace yarq {

namespace {

struct Placed {                 // a column with its x position
  const Column* col;
  const Run* run;
  Coord x;
};

struct Stack { Coord x; Rect m1; std::string net; bool p_side; int line; };  // a diffusion contact column

struct RouteFailure : std::runtime_error {
  using std::runtime_error::runtime_error;
};

Coord snap_up(Coord v, Coord grid) { return ((v + grid - 1) / grid) * grid; }

class CellBuilder {
 public:
  CellBuilder(const Recipe& r, const Tech& t) : recipe_(r), tech_(t) {
    height_ = t.num("row_height_nm");
    site_ = t.num("site_width_nm");
    m1_pitch_ = t.num("m1_track_pitch_nm");
    m2_pitch_ = t.num("m2_track_pitch_nm");
    rail_half_ = t.num("rail_width_nm") / 2;
    out_.name = r.cell;
  }

  CellLayout build() {
    if (recipe_.kind == "logic") build_logic();
    else if (recipe_.kind == "tap") build_tap();
    else build_fill();
    return out_;
  }

 private:
  [[noreturn]] void fail(const std::string& what, int line = 0) const {
    throw std::runtime_error(recipe_.path + (line ? ":" + std::to_string(line) : "") + ": " + what);
  }
  void add(const std::string& layer, Rect r, const std::string& net = "") { out_.shapes.push_back({layer, r, net}); }

  void frame(Coord width) {
    width_ = width;
    add("prBoundary", {0, 0, width, height_});
    for (const char* net : {"VSS", "VDD"}) {
      Coord yc = std::string(net) == "VSS" ? 0 : height_;
      Rect rail{0, yc - rail_half_, width, yc + rail_half_};
      add("Metal1", rail, net);
      add("Metal1.pin", rail, net);
      out_.labels.push_back({"Metal1.text", width / 2, yc, net});
    }
    add("NWell", {0, tech_.num("nwell_bottom_nm"), width, height_ + tech_.num("nwell_top_ext_nm")});
  }

  void contact_column(Coord x, Coord y0, Coord y1, bool along_x) {
    // Contacts centred in [y0,y1] (or [x-,x+] when along_x), as many as fit at Cnt.b.
    const Coord c = tech_.num("cont_size_nm"), s = tech_.num("cont_space_nm");
    Coord span = y1 - y0;
    Coord n = std::max<Coord>(1, (span + s) / (c + s));
    Coord used = n * c + (n - 1) * s;
    Coord start = y0 + (span - used) / 2;
    start -= start % tech_.num("grid_nm");
    for (Coord i = 0; i < n; ++i) {
      Coord a = start + i * (c + s);
      add("Cont", along_x ? Rect{a, x - c / 2, a + c, x + c / 2} : Rect{x - c / 2, a, x + c / 2, a + c});
    }
  }

  void build_tap() {
    Coord w = recipe_.width_sites * site_;
    frame(w);
    const Coord inset = tech_.num("tap_tie_inset_nm"), encl = tech_.num("tap_psd_encl_nm");
    const Coord c = tech_.num("cont_size_nm"), m1_endcap = tech_.num("m1_endcap_nm");
    struct Tie { const char* net; Coord y0, y1; };
    for (Tie tie : {Tie{"VSS", tech_.num("tap_ptie_bottom_nm"), tech_.num("tap_ptie_top_nm")},
                    Tie{"VDD", tech_.num("tap_ntie_bottom_nm"), tech_.num("tap_ntie_top_nm")}}) {
      Rect act{inset, tie.y0, w - inset, tie.y1};
      if (act.empty()) fail("TAP too narrow for its ties");
      add("Activ", act);
      bool ptie = std::string(tie.net) == "VSS";
      if (ptie) add("pSD", {0, act.y0 - encl, w, act.y1 + encl});  // edge to edge: TAPs abut
      Coord yc = (tie.y0 + tie.y1) / 2;
      Coord cx0 = inset + tech_.num("cont_active_encl_nm"), cx1 = w - inset - tech_.num("cont_active_encl_nm");
      contact_column(yc, cx0, cx1, true);
      Coord n = std::max<Coord>(1, (cx1 - cx0 + tech_.num("cont_space_nm")) / (c + tech_.num("cont_space_nm")));
      Coord used = n * c + (n - 1) * tech_.num("cont_space_nm");
      Coord strap_x0 = cx0 + (cx1 - cx0 - used) / 2 - m1_endcap, strap_x1 = strap_x0 + used + 2 * m1_endcap;
      Rect strap = ptie ? Rect{strap_x0, 0, strap_x1, yc + c / 2 + m1_endcap}
                        : Rect{strap_x0, yc - c / 2 - m1_endcap, strap_x1, height_};
      add("Metal1", strap, tie.net);
    }
    // pSD across the top like every other cell's, so that pSD overhangs of two rows sharing this VDD rail
    // never touch at a corner only (pSD.a); the N+ well tie below keeps pSD.d1 from it.
    add("pSD", {0, tech_.num("tap_top_psd_bottom_nm"), w, height_ + tech_.num("psd_top_ext_nm")});
  }

  void build_fill() {
    frame(recipe_.width_sites * site_);
    add("pSD", {0, tech_.num("psd_bottom_nm"), width_, height_ + tech_.num("psd_top_ext_nm")});
  }

  void build_logic();
  void place_and_route(Coord off, Coord width, std::vector<Shape> body, std::vector<Rect> actives,
                       std::vector<Obstacle> fixed, std::vector<Stack> stacks, std::vector<Placed> cols);

  const Recipe& recipe_;
  const Tech& tech_;
  CellLayout out_;
  Coord height_, site_, m1_pitch_, m2_pitch_, rail_half_, width_ = 0;
};

void CellBuilder::build_logic() {
  const Coord L = tech_.num("gate_length_nm"), c = tech_.num("cont_size_nm");
  const Coord cont_gate = c / 2 + tech_.num("cont_gate_space_nm") + L / 2;
  const Coord pad = c / 2 + tech_.num("cont_poly_encl_nm");
  const Coord gate_gate = 2 * pad + tech_.num("poly_space_nm");
  const Coord act_encl = tech_.num("cont_active_encl_nm");
  const Coord break_pitch = 2 * (c / 2 + act_encl) + tech_.num("act_space_nm");
  const Coord sd_ext = tech_.num("sd_ext_nm");
  const Coord n_top = tech_.num("n_active_top_nm"), p_bot = tech_.num("p_active_bottom_nm");
  const Coord endcap = tech_.num("poly_endcap_nm");
  const Coord grid = tech_.num("grid_nm");
  // Band edges where contacts stop, so poly-contact rows keep M1.b from diffusion contacts.
  const Coord band_keep = tech_.num("m1_endcap_nm") + tech_.num("cont_active_encl_nm");

  // 1. Column x positions from the rules between neighbours.
  std::vector<Placed> cols;
  Coord x = 0;
  for (const Run& run : recipe_.runs) {
    if (run.wn_nm > n_top - tech_.num("n_active_min_bottom_nm"))
      fail("wn=" + std::to_string(run.wn_nm) + " exceeds the template's NMOS height", run.line);
    if (run.wp_nm > tech_.num("p_active_max_top_nm") - p_bot)
      fail("wp=" + std::to_string(run.wp_nm) + " exceeds the template's PMOS height", run.line);
    if (run.wn_nm % grid || run.wp_nm % grid) fail("widths must be on the " + std::to_string(grid) + " nm grid", run.line);
    for (size_t i = 0; i < run.columns.size(); ++i) {
      const Column& col = run.columns[i];
      if (!cols.empty()) {
        const Column& prev = *cols.back().col;
        if (i == 0) x += break_pitch;
        else if (prev.is_gate && col.is_gate) x += gate_gate;
        else x += cont_gate;
        x += col.extra_space_nm;
      }
      cols.push_back({&col, &run, x});
    }
  }

  // 2. Actives, gates, contacts in column coordinates (shifted later).
  std::vector<Shape> body;
  std::vector<Stack> stacks;
  std::vector<Obstacle> fixed;
  std::vector<Rect> actives;
  size_t idx = 0;
  for (const Run& run : recipe_.runs) {
    const size_t first = idx, last = idx + run.columns.size() - 1;
    idx = last + 1;
    const Coord n_bot = n_top - run.wn_nm, p_top = p_bot + run.wp_nm;
    for (bool p_side : {false, true}) {
      auto net_of = [&](size_t k) { return p_side ? cols[k].col->p_net : cols[k].col->n_net; };
      Coord x0 = net_of(first) == "-" ? cols[first + 1].x - L / 2 - sd_ext : cols[first].x - c / 2 - act_encl;
      Coord x1 = net_of(last) == "-" ? cols[last - 1].x + L / 2 + sd_ext : cols[last].x + c / 2 + act_encl;
      Rect act = p_side ? Rect{x0, p_bot, x1, p_top} : Rect{x0, n_bot, x1, n_top};
      body.push_back({"Activ", act, ""});
      actives.push_back(act);
      if (p_side) body.push_back({"pSD", {x0, tech_.num("psd_bottom_nm"), x1, height_ + tech_.num("psd_top_ext_nm")}, ""});  // widened to the cell later
    }
    for (size_t k = first; k <= last; ++k) {
      const Column& col = *cols[k].col;
      if (col.is_gate) {
        Rect g{cols[k].x - L / 2, n_bot - endcap, cols[k].x + L / 2, p_top + endcap};
        if (col.split()) {
          // Each half ends at the far edge of its own contact pad; the pads' gap is Gat.b.
          const Coord cut_lo = tech_.num("poly_row_low_nm") + pad, cut_hi = tech_.num("poly_row_high_nm") - pad;
          if (cut_hi - cut_lo < tech_.num("poly_space_nm")) fail("poly rows too close to split a gate", col.line);
          Rect gn{g.x0, g.y0, g.x1, cut_lo}, gp{g.x0, cut_hi, g.x1, g.y1};
          body.push_back({"GatPoly", gn, col.gate_net});
          body.push_back({"GatPoly", gp, col.gate_net_p});
          fixed.push_back({RouteLayer::Poly, gn, col.gate_net});
          fixed.push_back({RouteLayer::Poly, gp, col.gate_net_p});
          continue;
        }
        body.push_back({"GatPoly", g, col.gate_net});
        fixed.push_back({RouteLayer::Poly, g, col.gate_net});
        continue;
      }
      for (bool p_side : {false, true}) {
        const std::string& net = p_side ? col.p_net : col.n_net;
        if (net == "-") continue;
        if (net == (p_side ? "VSS" : "VDD")) fail("'" + net + "' on the wrong side of a column", col.line);
        Coord a0 = p_side ? p_bot + band_keep : n_bot + act_encl;
        Coord a1 = p_side ? p_top - act_encl : n_top - band_keep;
        if (a1 - a0 < c) { a0 = p_side ? p_bot + act_encl : n_bot + act_encl; a1 = p_side ? p_top - act_encl : n_top - act_encl; }
        const Coord s = tech_.num("cont_space_nm");
        Coord n = std::max<Coord>(1, (a1 - a0 + s) / (c + s));
        Coord used = n * c + (n - 1) * s;
        Coord start = a0 + (a1 - a0 - used) / 2;
        start -= ((start % grid) + grid) % grid;
        for (Coord i = 0; i < n; ++i)
          body.push_back({"Cont", {cols[k].x - c / 2, start + i * (c + s), cols[k].x + c / 2, start + i * (c + s) + c}, net});
        Coord m0 = start - tech_.num("m1_endcap_nm"), m1 = start + used + tech_.num("m1_endcap_nm");
        if (net == "VSS") m0 = 0;
        if (net == "VDD") m1 = height_;
        Rect strap{cols[k].x - tech_.num("m1_width_nm") / 2, m0, cols[k].x + tech_.num("m1_width_nm") / 2, m1};
        stacks.push_back({cols[k].x, strap, net, p_side, col.line});
      }
    }
  }

  // 3. Width and offset: whole sites, content clear of the edges. Offsets that put contact columns on
  // tracks go first; when no offset routes, the cell grows by a site (at most two).
  Coord lo = std::numeric_limits<Coord>::max(), hi = std::numeric_limits<Coord>::min();
  for (const Rect& a : actives) { lo = std::min(lo, a.x0); hi = std::max(hi, a.x1); }
  const Coord margin = tech_.num("side_margin_active_nm");
  Coord base_width = snap_up(hi - lo + 2 * margin, site_);
  base_width = std::max<Coord>(base_width, recipe_.width_sites * site_);
  const CellLayout saved = out_;
  std::string last_error;
  for (Coord width = base_width; width <= base_width + 2 * site_; width += site_) {
    Coord free_lo = margin - lo, free_hi = width - margin - hi;
    std::vector<std::pair<std::pair<int, Coord>, Coord>> ranked;  // ((-score, distance from centre), offset)
    for (Coord off = free_lo; off <= free_hi; off += grid) {
      int score = 0;
      for (const Stack& st : stacks) score += ((st.x + off) % m2_pitch_ == 0) ? 2 : 0;
      for (const Placed& p : cols) score += (!p.col->is_gate && (p.x + off) % m2_pitch_ == 0) ? 1 : 0;
      ranked.push_back({{-score, std::abs(2 * off - (free_lo + free_hi))}, off});
    }
    std::sort(ranked.begin(), ranked.end());
    std::vector<Coord> tried;
    for (const auto& entry : ranked) {
      const Coord off = entry.second;
      bool near = false;  // offsets closer than a contact pitch route alike
      for (Coord t : tried) near = near || std::abs(t - off) < cont_gate;
      if (near) continue;
      if (tried.size() >= 8) break;
      tried.push_back(off);
      out_ = saved;
      try {
        place_and_route(off, width, body, actives, fixed, stacks, cols);
        return;
      } catch (const RouteFailure& e) {
        last_error = e.what();
      }
    }
  }
  fail(std::string("cell ") + recipe_.cell + ": " + last_error);
}

void CellBuilder::place_and_route(Coord off, Coord width, std::vector<Shape> body, std::vector<Rect> actives,
                                  std::vector<Obstacle> fixed, std::vector<Stack> stacks, std::vector<Placed> cols) {
  const Coord grid = tech_.num("grid_nm");
  const Coord n_top = tech_.num("n_active_top_nm"), p_bot = tech_.num("p_active_bottom_nm");
  auto shift = [&](Rect r) { return Rect{r.x0 + off, r.y0, r.x1 + off, r.y1}; };
  frame(width);
  for (Shape s : body) {
    s.rect = shift(s.rect);
    if (s.layer == "pSD") s.rect = {0, s.rect.y0, width, s.rect.y1};  // pSD edge on the boundary
    add(s.layer, s.rect);
  }
  for (Rect& a : actives) a = shift(a);
  for (Obstacle& o : fixed) o.rect = shift(o.rect);
  for (Stack& st : stacks) { st.x += off; st.m1 = shift(st.m1); }
  for (Placed& p : cols) p.x += off;
  (void)grid;
  // 4. Routing problem: fixed shapes, grid, terminals.
  fixed.push_back({RouteLayer::Metal1, {0, -rail_half_, width, rail_half_}, "VSS"});
  fixed.push_back({RouteLayer::Metal1, {0, height_ - rail_half_, width, height_ + rail_half_}, "VDD"});
  for (const Stack& s : stacks) fixed.push_back({RouteLayer::Metal1, s.m1, s.net});
  RouteGrid grid_def;
  std::set<Coord> xs;
  for (const Placed& p : cols) xs.insert(p.x);
  for (Coord t = m2_pitch_; t < width; t += m2_pitch_) xs.insert(t);
  grid_def.xs.assign(xs.begin(), xs.end());
  grid_def.cell_width = width;
  grid_def.band_low = n_top;
  grid_def.band_high = p_bot;
  grid_def.poly_rows = {tech_.num("poly_row_low_nm"), tech_.num("poly_row_high_nm")};
  std::set<Coord> ys(grid_def.poly_rows.begin(), grid_def.poly_rows.end());
  for (Coord yv = m1_pitch_; yv < height_; yv += m1_pitch_) ys.insert(yv);
  grid_def.ys.assign(ys.begin(), ys.end());
  auto xi_of = [&](Coord xv) { return static_cast<int>(std::lower_bound(grid_def.xs.begin(), grid_def.xs.end(), xv) - grid_def.xs.begin()); };

  std::map<std::string, NetRequest> requests;
  std::set<std::string> pin_nets;
  for (const Pin& p : recipe_.pins) pin_nets.insert(p.net);
  for (const Stack& s : stacks) {
    if (s.net == "VDD" || s.net == "VSS") continue;
    Terminal t{"contact column at x=" + std::to_string(s.x), {}};
    Coord best_gap = std::numeric_limits<Coord>::max();
    int best_yi = 0;
    for (int yi = 0; yi < static_cast<int>(grid_def.ys.size()); ++yi) {
      Coord yv = grid_def.ys[yi];
      if (yv >= s.m1.y0 && yv <= s.m1.y1) t.nodes.push_back({RouteLayer::Metal1, xi_of(s.x), yi});
      Coord gap = std::min(std::abs(yv - s.m1.y0), std::abs(yv - s.m1.y1));
      if (gap < best_gap) { best_gap = gap; best_yi = yi; }
    }
    if (t.nodes.empty()) t.nodes.push_back({RouteLayer::Metal1, xi_of(s.x), best_yi});
    requests[s.net].net = s.net;
    requests[s.net].terminals.push_back(t);
  }
  const Coord row_low = tech_.num("poly_row_low_nm"), row_high = tech_.num("poly_row_high_nm");
  for (const Placed& p : cols) {
    if (!p.col->is_gate) continue;
    // A split gate's NMOS half reaches only the low contact row, its PMOS half only the high one.
    struct Half { std::string net; std::set<Coord> rows; const char* what; };
    std::vector<Half> halves;
    if (p.col->split()) halves = {{p.col->gate_net, {row_low}, "NMOS gate"}, {p.col->gate_net_p, {row_high}, "PMOS gate"}};
    else halves = {{p.col->gate_net, grid_def.poly_rows, "gate"}};
    for (const Half& h : halves) {
      if (h.net == "VDD" || h.net == "VSS") fail("gate tied straight to a rail; use a TIE cell's net", p.col->line);
      Terminal t{std::string(h.what) + " at x=" + std::to_string(p.x), {}};
      for (int yi = 0; yi < static_cast<int>(grid_def.ys.size()); ++yi)
        if (h.rows.count(grid_def.ys[yi])) t.nodes.push_back({RouteLayer::Poly, xi_of(p.x), yi});
      requests[h.net].net = h.net;
      requests[h.net].terminals.push_back(t);
    }
  }
  for (const Pin& p : recipe_.pins) {
    if (!requests.count(p.net)) fail("pin '" + p.net + "' is on no column", p.line);
    requests[p.net].needs_pin = true;
  }
  std::vector<NetRequest> reqs;
  for (auto& [net, req] : requests) {
    if (req.terminals.size() < 2 && !req.needs_pin)
      fail("net '" + net + "' has one terminal and is no pin (a typo?)");
    reqs.push_back(req);
  }

  Router router(tech_, grid_def, fixed, actives, recipe_.metal2, recipe_.metal2_vertical);
  std::map<std::string, RoutedNet> routed;
  try {
    routed = router.route(reqs);
  } catch (const std::exception& e) {
    throw RouteFailure(e.what());
  }
  for (const Stack& s : stacks) add("Metal1", s.m1, s.net);
  for (const auto& [net, rn] : routed)
    for (const Shape& s : rn.shapes) add(s.layer, s.rect, net);

  // 5. Pins: a square of Metal1 width on every track crossing the pin net holds; label on one.
  const Coord pin_half = tech_.num("m1_width_nm") / 2;
  for (const Pin& p : recipe_.pins) {
    std::vector<Rect> metal;
    for (const Shape& s : out_.shapes)
      if (s.layer == "Metal1" && s.net == p.net) metal.push_back(s.rect);
    auto nudge = recipe_.pin_nudges.count(p.net) ? recipe_.pin_nudges.at(p.net) : std::make_pair<Coord, Coord>(0, 0);
    auto lnudge = recipe_.label_nudges.count(p.net) ? recipe_.label_nudges.at(p.net) : std::make_pair<Coord, Coord>(0, 0);
    bool labelled = false;
    for (Coord tx = m2_pitch_; tx < width; tx += m2_pitch_)
      for (Coord ty = m1_pitch_; ty < height_; ty += m1_pitch_) {
        Rect sq = Rect::around(tx, ty, pin_half, pin_half);
        bool inside = false;
        for (const Rect& m : metal) inside = inside || (sq.x0 >= m.x0 && sq.x1 <= m.x1 && sq.y0 >= m.y0 && sq.y1 <= m.y1);
        if (!inside) continue;
        Rect pin{sq.x0 + nudge.first, sq.y0 + nudge.second, sq.x1 + nudge.first, sq.y1 + nudge.second};
        add("Metal1.pin", pin, p.net);
        // Every pin square carries its own label (QA rule pin_label: each pin shape holds a text).
        out_.labels.push_back({"Metal1.text", tx + nudge.first + lnudge.first, ty + nudge.second + lnudge.second, p.net});
        labelled = true;
      }
    if (!labelled) fail("pin '" + p.net + "' reaches no track crossing", p.line);
  }
}

}  // namespace

CellLayout compile_cell(const Recipe& recipe, const Tech& tech) {
  return CellBuilder(recipe, tech).build();
}

}  // namespace yarq

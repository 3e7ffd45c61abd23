#include "router.h"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <limits>
#include <queue>
#include <set>
#include <stdexcept>

namespace yarq {

namespace {
const char* layer_name(RouteLayer l) {
  switch (l) {
    case RouteLayer::Poly: return "GatPoly";
    case RouteLayer::Metal1: return "Metal1";
    case RouteLayer::Metal2: return "Metal2";
    default: return "Via1";
  }
}
int idx(RouteLayer l) { return static_cast<int>(l); }
}  // namespace

Rect notch_fill(const Rect& a, const Rect& b) {
  // The strip between two rectangles that face each other along x or y; empty if diagonal.
  Coord ox0 = std::max(a.x0, b.x0), ox1 = std::min(a.x1, b.x1);
  Coord oy0 = std::max(a.y0, b.y0), oy1 = std::min(a.y1, b.y1);
  if (oy1 > oy0) return {std::min(a.x1, b.x1), oy0, std::max(a.x0, b.x0), oy1};
  if (ox1 > ox0) return {ox0, std::min(a.y1, b.y1), ox1, std::max(a.y0, b.y0)};
  return {};
}

Router::Router(const Tech& tech, RouteGrid grid, std::vector<Obstacle> fixed, std::vector<Rect> actives,
               bool allow_metal2, bool metal2_vertical)
    : grid_(std::move(grid)), fixed_(std::move(fixed)), actives_(std::move(actives)), allow_metal2_(allow_metal2),
      metal2_vertical_(metal2_vertical) {
  half_[idx(RouteLayer::Poly)] = tech.num("gate_length_nm") / 2;
  half_[idx(RouteLayer::Metal1)] = tech.num("m1_width_nm") / 2;
  half_[idx(RouteLayer::Metal2)] = tech.num("m2_width_nm") / 2;
  half_[idx(RouteLayer::Cut)] = tech.num("via1_size_nm") / 2;
  space_[idx(RouteLayer::Poly)] = tech.num("poly_space_nm");
  space_[idx(RouteLayer::Metal1)] = tech.num("m1_space_nm");
  space_[idx(RouteLayer::Metal2)] = tech.num("m2_space_nm");
  space_[idx(RouteLayer::Cut)] = tech.num("via1_space_nm");
  min_area_[idx(RouteLayer::Poly)] = 0;
  min_area_[idx(RouteLayer::Metal1)] = tech.num("m1_min_area_nm2");
  min_area_[idx(RouteLayer::Metal2)] = tech.num("m2_min_area_nm2");
  cont_half_ = tech.num("cont_size_nm") / 2;
  poly_pad_half_ = cont_half_ + tech.num("cont_poly_encl_nm");
  m1_pad_half_x_ = cont_half_ + tech.num("m1_endcap_nm");
  via1_half_ = half_[idx(RouteLayer::Cut)];
  v1_m1_half_x_ = via1_half_ + tech.num("via1_m1_endcap_nm");
  v1_m1_half_y_ = via1_half_ + tech.num("via1_m1_encl_nm");
  v1_m2_half_x_ = via1_half_ + tech.num("via1_m2_encl_nm");
  v1_m2_half_y_ = via1_half_ + tech.num("via1_m2_endcap_nm");
  poly_active_space_ = tech.num("poly_active_space_nm");
  m2_pitch_ = tech.num("m2_track_pitch_nm");
  m1_pitch_ = tech.num("m1_track_pitch_nm");
  via_cost_ = 4 * tech.num("m1_track_pitch_nm");  // a contact costs about four tracks of wire
}

bool Router::on_track(const Node& n) const {
  return n.layer == RouteLayer::Metal1 && x(n) % m2_pitch_ == 0 && y(n) % m1_pitch_ == 0;
}

std::vector<Router::Piece> Router::access_pieces(const Node& n, int variant) const {
  // Either pad's long side may run either way (the kit has Via1_XX, _XY, _YX, _YY): bit 0 turns the
  // Metal1 pad, bit 1 the Metal2 pad. A block router also needs a Metal2 stub of minimum area along its
  // vertical track to leave the pin: variant / 4 puts it below, centred on or above the crossing.
  bool t1 = variant & 1, t2 = variant & 2;
  int stub = variant / 4;
  Coord m1x = t1 ? v1_m1_half_y_ : v1_m1_half_x_, m1y = t1 ? v1_m1_half_x_ : v1_m1_half_y_;
  Coord m2x = t2 ? v1_m2_half_y_ : v1_m2_half_x_, m2y = t2 ? v1_m2_half_x_ : v1_m2_half_y_;
  Coord w2 = half_[idx(RouteLayer::Metal2)];
  Coord len = (min_area_[idx(RouteLayer::Metal2)] + 2 * w2 - 1) / (2 * w2);
  Coord y0 = stub == 0 ? y(n) + m2y - len : stub == 1 ? y(n) - len / 2 : y(n) - m2y;
  return {{RouteLayer::Metal1, Rect::around(x(n), y(n), m1x, m1y)},
          {RouteLayer::Metal2, Rect::around(x(n), y(n), m2x, m2y)},
          {RouteLayer::Metal2, Rect{x(n) - w2, y0, x(n) + w2, y0 + len}},
          {RouteLayer::Cut, Rect::around(x(n), y(n), via1_half_, via1_half_)}};
}

int Router::access_legal(const Node& n, const std::string& net, const std::vector<Obstacle>& obstacles) const {
  for (int variant = 0; variant < 12; ++variant) {
    bool ok = true;
    for (const Piece& p : access_pieces(n, variant)) ok = ok && legal(p, net, obstacles);
    if (ok) return variant;
  }
  return -1;
}

std::vector<Router::Piece> Router::node_pieces(const Node& n) const {
  Coord h = half_[idx(n.layer)];
  return {{n.layer, Rect::around(x(n), y(n), h, h)}};
}

std::vector<Router::Piece> Router::edge_pieces(const Node& a, const Node& b) const {
  Coord h = half_[idx(a.layer)];
  return {{a.layer, Rect::spanning(x(a), y(a), x(b), y(b)).grown(h)}};
}

std::vector<Router::Piece> Router::via_pieces(const Node& a, const Node& b) const {
  const Node& n = a;
  if (a.layer == RouteLayer::Metal2 || b.layer == RouteLayer::Metal2)  // Via1
    return {{RouteLayer::Metal1, Rect::around(x(n), y(n), v1_m1_half_x_, v1_m1_half_y_)},
            {RouteLayer::Metal2, Rect::around(x(n), y(n), v1_m2_half_x_, v1_m2_half_y_)},
            {RouteLayer::Cut, Rect::around(x(n), y(n), via1_half_, via1_half_)}};
  return {{RouteLayer::Poly, Rect::around(x(n), y(n), poly_pad_half_, poly_pad_half_)},
          {RouteLayer::Metal1, Rect::around(x(n), y(n), m1_pad_half_x_, half_[idx(RouteLayer::Metal1)])}};
}

bool Router::legal(const Piece& p, const std::string& net, const std::vector<Obstacle>& obstacles) const {
  const Coord space = space_[idx(p.layer)];
  // Abutting cells see each other's wires: each side keeps half the spacing.
  if (p.rect.x0 < space / 2 || p.rect.x1 > grid_.cell_width - space / 2) return false;
  for (const Obstacle& o : obstacles) {
    if (o.layer != p.layer) continue;
    Coord d2 = distance2(p.rect, o.rect);
    if (o.net != net && d2 < space * space) return false;
    // A same-net gap below the spacing is filled on commit; a diagonal one cannot be.
    if (o.net == net && d2 > 0 && d2 < space * space && notch_fill(p.rect, o.rect).empty()) return false;
  }
  if (p.layer == RouteLayer::Poly)
    for (const Rect& a : actives_)
      if (distance2(p.rect, a) < poly_active_space_ * poly_active_space_) return false;
  return true;
}

bool Router::step_legal(const Node& a, const Node& b, const std::string& net,
                        const std::vector<Obstacle>& obstacles) const {
  std::vector<Piece> pieces;
  if (a.layer != b.layer) {
    pieces = via_pieces(a, b);
  } else {
    pieces = edge_pieces(a, b);
    auto nb = node_pieces(b);
    pieces.insert(pieces.end(), nb.begin(), nb.end());
  }
  for (const Piece& p : pieces)
    if (!legal(p, net, obstacles)) return false;
  return true;
}

std::vector<Node> Router::neighbours(const Node& n) const {
  std::vector<Node> out;
  const int nx = static_cast<int>(grid_.xs.size()), ny = static_cast<int>(grid_.ys.size());
  if (n.xi > 0) out.push_back({n.layer, n.xi - 1, n.yi});
  if (n.xi + 1 < nx) out.push_back({n.layer, n.xi + 1, n.yi});
  if (n.layer != RouteLayer::Poly) {
    if (n.yi > 0) out.push_back({n.layer, n.xi, n.yi - 1});
    if (n.yi + 1 < ny) out.push_back({n.layer, n.xi, n.yi + 1});
    if (allow_metal2_)
      out.push_back({n.layer == RouteLayer::Metal1 ? RouteLayer::Metal2 : RouteLayer::Metal1, n.xi, n.yi});
  } else {
    // Poly may also run vertically from one contact row to another, inside the band.
    for (int yi = 0; yi < ny; ++yi)
      if (yi != n.yi && grid_.poly_rows.count(grid_.ys[yi])) out.push_back({n.layer, n.xi, yi});
  }
  if (n.layer != RouteLayer::Metal2 && grid_.poly_rows.count(y(n)))
    out.push_back({n.layer == RouteLayer::Poly ? RouteLayer::Metal1 : RouteLayer::Poly, n.xi, n.yi});
  return out;
}

bool Router::search(const std::set<Node>& from, const std::set<Node>& to, const std::string& net,
                    const std::vector<Obstacle>& obstacles, std::vector<Node>& path) const {
  auto heuristic = [&](const Node& n) {
    Coord best = std::numeric_limits<Coord>::max();
    for (const Node& t : to) best = std::min(best, std::abs(x(n) - x(t)) + std::abs(y(n) - y(t)));
    return best;
  };
  auto step_cost = [&](const Node& a, const Node& b) {
    if (a.layer != b.layer) return via_cost_;
    Coord len = std::abs(x(a) - x(b)) + std::abs(y(a) - y(b));
    if (a.layer == RouteLayer::Poly) return 2 * len;
    if (a.layer == RouteLayer::Metal2) {  // Metal2 is the block router's: use it sparingly
      bool across = y(a) == y(b);
      return (metal2_vertical_ && across ? 8 : 2) * len;
    }
    // Metal1 running along the band between the actives takes the room gate contacts need.
    if (y(a) == y(b) && y(a) > grid_.band_low && y(a) < grid_.band_high) return 6 * len;
    return len;
  };
  using Entry = std::pair<Coord, Node>;
  auto cmp = [](const Entry& l, const Entry& r) { return l.first > r.first; };
  std::priority_queue<Entry, std::vector<Entry>, decltype(cmp)> open(cmp);
  std::map<Node, Coord> cost;
  std::map<Node, Node> parent;
  for (const Node& s : from) {
    cost[s] = 0;
    open.push({heuristic(s), s});
  }
  while (!open.empty()) {
    auto [f, n] = open.top();
    open.pop();
    if (f - heuristic(n) > cost[n]) continue;  // stale entry
    if (to.count(n)) {
      path.clear();
      for (Node cur = n;; cur = parent[cur]) {
        path.push_back(cur);
        if (!parent.count(cur)) break;
      }
      std::reverse(path.begin(), path.end());
      return true;
    }
    for (const Node& nb : neighbours(n)) {
      if (!step_legal(n, nb, net, obstacles)) continue;
      Coord c = cost[n] + step_cost(n, nb);
      auto it = cost.find(nb);
      if (it != cost.end() && it->second <= c) continue;
      cost[nb] = c;
      parent[nb] = n;
      open.push({c + heuristic(nb), nb});
    }
  }
  return false;
}

void Router::commit(const Node& n, const Node* prev, const std::string& net,
                    std::vector<Obstacle>& obstacles, RoutedNet& out) const {
  std::vector<Piece> pieces = node_pieces(n);
  if (prev) {
    if (prev->layer != n.layer) {
      auto v = via_pieces(*prev, n);
      pieces.insert(pieces.end(), v.begin(), v.end());
      if (prev->layer == RouteLayer::Poly || n.layer == RouteLayer::Poly)
        out.shapes.push_back({"Cont", Rect::around(x(n), y(n), cont_half_, cont_half_), net});
      auto other = node_pieces(*prev);
      pieces.insert(pieces.end(), other.begin(), other.end());
    } else {
      auto e = edge_pieces(*prev, n);
      pieces.insert(pieces.end(), e.begin(), e.end());
    }
  }
  for (const Piece& p : pieces) {
    const Coord space = space_[idx(p.layer)];
    std::vector<Rect> fills;
    for (const Obstacle& o : obstacles) {
      if (o.layer != p.layer || o.net != net) continue;
      Coord d2 = distance2(p.rect, o.rect);
      if (p.layer != RouteLayer::Cut && d2 > 0 && d2 < space * space) fills.push_back(notch_fill(p.rect, o.rect));
    }
    fills.push_back(p.rect);
    for (const Rect& r : fills) {
      if (r.empty()) continue;
      obstacles.push_back({p.layer, r, net});
      out.shapes.push_back({layer_name(p.layer), r, net});
    }
  }
  if (std::find(out.nodes.begin(), out.nodes.end(), n) == out.nodes.end()) out.nodes.push_back(n);
}

bool Router::grow_to_min_area(const std::string& net, std::vector<Obstacle>& obstacles, RoutedNet& out) const {
  // Each connected island of a metal layer must reach that layer's minimum area (M1.d, Mn.d).
  for (RouteLayer layer : {RouteLayer::Metal1, RouteLayer::Metal2}) {
    for (int tries = 0; tries < 24; ++tries) {
      std::vector<Rect> rects;
      for (const Obstacle& o : obstacles)
        if (o.net == net && o.layer == layer && !o.reserved) rects.push_back(o.rect);
      std::vector<size_t> island(rects.size());
      for (size_t i = 0; i < rects.size(); ++i) island[i] = i;
      std::function<size_t(size_t)> find = [&](size_t i) { return island[i] == i ? i : island[i] = find(island[i]); };
      for (size_t i = 0; i < rects.size(); ++i)
        for (size_t j = i + 1; j < rects.size(); ++j)
          if (distance2(rects[i], rects[j]) == 0) island[find(i)] = find(j);
      std::map<size_t, std::vector<Rect>> groups;
      for (size_t i = 0; i < rects.size(); ++i) groups[find(i)].push_back(rects[i]);
      const std::vector<Rect>* small = nullptr;
      for (const auto& [root, g] : groups)
        if (union_area(g) < min_area_[idx(layer)]) { small = &g; break; }
      if (!small) break;
      bool grown = false;
      for (size_t i = 0; i < out.nodes.size() && !grown; ++i) {
        Node n = out.nodes[i];
        if (n.layer != layer) continue;
        Rect sq = node_pieces(n)[0].rect;
        bool in_island = false;
        for (const Rect& r : *small) in_island = in_island || distance2(sq, r) == 0;
        if (!in_island) continue;
        for (const Node& nb : neighbours(n)) {
          if (nb.layer != layer) continue;
          if (std::find(out.nodes.begin(), out.nodes.end(), nb) != out.nodes.end()) continue;
          if (!step_legal(n, nb, net, obstacles)) continue;
          commit(nb, &n, net, obstacles, out);
          grown = true;
          break;
        }
      }
      if (!grown) return false;
    }
  }
  return true;
}

bool Router::route_one(const NetRequest& req, std::vector<Obstacle>& obstacles, RoutedNet& out) const {
  std::set<Node> tree;
  std::vector<Terminal> pending = req.terminals;
  if (req.needs_pin) {
    Terminal pin{"pin track", {}};
    for (int xi = 0; xi < static_cast<int>(grid_.xs.size()); ++xi)
      for (int yi = 0; yi < static_cast<int>(grid_.ys.size()); ++yi) {
        Node n{RouteLayer::Metal1, xi, yi};
        // In a cell that routes on Metal2, a pin crossing counts only where a block router's Via1 fits.
        if (on_track(n) && (!allow_metal2_ || access_legal(n, req.net, obstacles) >= 0)) pin.nodes.push_back(n);
      }
    if (std::getenv("YARQ_ROUTE_DEBUG"))
      std::fprintf(stderr, "pin %s: %zu access crossings\n", req.net.c_str(), pin.nodes.size());
    pending.push_back(pin);
  }
  if (pending.empty()) return true;
  // First terminal: commit its legal nodes as the tree's seed.
  {
    const Terminal& first = pending.front();
    std::set<Node> seeds;
    for (const Node& n : first.nodes) {
      bool ok = true;
      for (const Piece& p : node_pieces(n)) ok = ok && legal(p, req.net, obstacles);
      if (ok) seeds.insert(n);
    }
    if (seeds.empty()) return false;
    pending.erase(pending.begin());
    if (pending.empty()) return true;
    // Seed from the seed nearest to the next terminal, so no stray squares are drawn.
    std::vector<Node> path;
    std::set<Node> to(pending.front().nodes.begin(), pending.front().nodes.end());
    if (!search(seeds, to, req.net, obstacles, path)) return false;
    for (size_t i = 0; i < path.size(); ++i) commit(path[i], i ? &path[i - 1] : nullptr, req.net, obstacles, out);
    tree.insert(path.begin(), path.end());
    pending.erase(pending.begin());
  }
  for (const Terminal& t : pending) {
    bool reached = false;
    for (const Node& n : t.nodes) reached = reached || tree.count(n);
    if (reached) continue;
    std::set<Node> to;
    for (const Node& n : t.nodes) {
      bool ok = true;
      for (const Piece& p : node_pieces(n)) ok = ok && legal(p, req.net, obstacles);
      if (ok) to.insert(n);
    }
    std::vector<Node> path;
    if (to.empty() || !search(tree, to, req.net, obstacles, path)) return false;
    for (size_t i = 1; i < path.size(); ++i) commit(path[i], &path[i - 1], req.net, obstacles, out);
    tree.insert(path.begin(), path.end());
  }
  if (req.needs_pin && allow_metal2_) {
    // Keep one access crossing free: nets routed later keep their spacing from its Via1 stack,
    // so in-cell Metal2 cannot close the pin to the block router.
    for (const Node& n : tree) {
      // Judge the stack against other nets only: the net's own wires now lie beside it (the LEF
      // puts the pin net's Metal2 into its PORT, so a block router sees it as the pin's own).
      std::vector<Obstacle> others;
      for (const Obstacle& o : obstacles)
        if (o.net != req.net) others.push_back(o);
      int turned = on_track(n) ? access_legal(n, req.net, others) : -1;
      if (turned < 0) continue;
      // Reserve the whole stack: the Metal1 pad too, since a 0.21 um pad sits 0.175 um from Metal1 on
      // the next track, below M1.b (found by QA v2 lef_pin_access on XNOR2_X1 Y).
      for (const Piece& p : access_pieces(n, turned)) obstacles.push_back({p.layer, p.rect, req.net, true});
      return true;
    }
    if (std::getenv("YARQ_ROUTE_DEBUG")) std::fprintf(stderr, "pin %s: routed, no access left\n", req.net.c_str());
    return false;
  }
  return true;
}

std::map<std::string, RoutedNet> Router::route(const std::vector<NetRequest>& nets) {
  std::vector<NetRequest> order = nets;
  // Nets with more terminals first: they have the fewest ways through.
  std::stable_sort(order.begin(), order.end(), [](const NetRequest& a, const NetRequest& b) {
    return a.terminals.size() + a.needs_pin > b.terminals.size() + b.needs_pin;
  });
  std::string failed;
  // Try orders: first by size; after a failure the net that failed goes first (it was hemmed in by
  // the nets before it); an order already tried falls back to the next permutation.
  std::vector<size_t> perm(order.size());
  for (size_t i = 0; i < perm.size(); ++i) perm[i] = i;
  std::set<std::vector<size_t>> tried;
  for (size_t attempt = 0; attempt < 5000; ++attempt) {
    tried.insert(perm);
    std::vector<Obstacle> obstacles = fixed_;
    std::map<std::string, RoutedNet> result;
    std::string failed_now;
    for (size_t i : perm) {
      const NetRequest& req = order[i];
      RoutedNet routed;
      if (!route_one(req, obstacles, routed) || !grow_to_min_area(req.net, obstacles, routed)) {
        failed_now = req.net;
        if (attempt == 0 && std::getenv("YARQ_ROUTE_DEBUG")) {
          std::fprintf(stderr, "failed %s after:", failed_now.c_str());
          for (const auto& [n, r] : result) {
            std::fprintf(stderr, " %s[", n.c_str());
            for (const Node& nd : r.nodes)
              std::fprintf(stderr, "%s(%lld,%lld)", layer_name(nd.layer),
                           static_cast<long long>(x(nd)), static_cast<long long>(y(nd)));
            std::fprintf(stderr, "]");
          }
          std::fprintf(stderr, "\n");
        }
        break;
      }
      result[req.net] = routed;
    }
    if (failed_now.empty()) return result;
    if (failed.empty()) failed = failed_now;  // report the net the natural order could not route
    std::vector<size_t> front = perm;
    auto at = std::find_if(front.begin(), front.end(), [&](size_t i) { return order[i].net == failed_now; });
    std::rotate(front.begin(), at, at + 1);
    if (!tried.count(front)) {
      perm = front;
      continue;
    }
    do {
      if (!std::next_permutation(perm.begin(), perm.end())) throw std::runtime_error("cannot route net '" + failed + "'");
    } while (tried.count(perm));
  }
  throw std::runtime_error("cannot route net '" + failed + "'");
}

}  // namespace yarq

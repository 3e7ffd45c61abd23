// A* grid router for the wires inside a cell: poly and Metal1 tracks, contacts as vias.
// Legality is geometric: every wire, pad and via is checked against the rule spacings
// to the shapes of other nets, so a routed cell is DRC-clean by construction.
#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>

#include "../geom.h"
#include "../tech/tech.h"

namespace yarq {

// Rectangle closing the gap between two facing same-net rectangles; empty if they only meet diagonally.
Rect notch_fill(const Rect& a, const Rect& b);

enum class RouteLayer { Poly = 0, Metal1 = 1, Metal2 = 2, Cut = 3 };  // Cut: Via1 cuts, for V1.b

struct Obstacle {
  RouteLayer layer;
  Rect rect;
  std::string net;
  bool reserved = false;  // room kept for a block router's access stack: spacing only, never drawn
};

struct Node {
  RouteLayer layer;
  int xi = 0, yi = 0;
  bool operator<(const Node& o) const {
    return std::tie(layer, xi, yi) < std::tie(o.layer, o.xi, o.yi);
  }
  bool operator==(const Node& o) const { return layer == o.layer && xi == o.xi && yi == o.yi; }
};

struct RouteGrid {
  std::vector<Coord> xs;        // sorted column and track positions
  std::vector<Coord> ys;        // Metal1 rows (k * m1 pitch inside the cell)
  std::set<Coord> poly_rows;    // rows where poly may run and contacts may sit
  Coord band_low = 0, band_high = 0;  // the gap between NMOS and PMOS actives
  Coord cell_width = 0;         // wires keep half a spacing from the left and right edges
};

struct Terminal {
  std::string what;             // for error messages
  std::vector<Node> nodes;      // reaching any of them connects the terminal
};

struct NetRequest {
  std::string net;
  std::vector<Terminal> terminals;
  bool needs_pin = false;       // must reach a Metal1 node on a vertical track
};

struct RoutedNet {
  std::vector<Shape> shapes;    // GatPoly, Cont, Metal1
  std::vector<Node> nodes;      // the tree, for pins and labels
};

class Router {
 public:
  Router(const Tech& tech, RouteGrid grid, std::vector<Obstacle> fixed, std::vector<Rect> actives,
         bool allow_metal2, bool metal2_vertical = false);
  // Routes every net; throws std::runtime_error naming the first net that cannot be routed.
  std::map<std::string, RoutedNet> route(const std::vector<NetRequest>& nets);
  Coord x(const Node& n) const { return grid_.xs[n.xi]; }
  Coord y(const Node& n) const { return grid_.ys[n.yi]; }

 private:
  struct Piece { RouteLayer layer; Rect rect; };
  bool legal(const Piece& p, const std::string& net, const std::vector<Obstacle>& obstacles) const;
  std::vector<Piece> node_pieces(const Node& n) const;
  std::vector<Piece> edge_pieces(const Node& a, const Node& b) const;
  std::vector<Piece> via_pieces(const Node& a, const Node& b) const;
  bool step_legal(const Node& a, const Node& b, const std::string& net,
                  const std::vector<Obstacle>& obstacles) const;
  std::vector<Node> neighbours(const Node& n) const;
  bool route_one(const NetRequest& req, std::vector<Obstacle>& obstacles, RoutedNet& out) const;
  bool search(const std::set<Node>& from, const std::set<Node>& to, const std::string& net,
              const std::vector<Obstacle>& obstacles, std::vector<Node>& path) const;
  void commit(const Node& a, const Node* prev, const std::string& net,
              std::vector<Obstacle>& obstacles, RoutedNet& out) const;
  bool grow_to_min_area(const std::string& net, std::vector<Obstacle>& obstacles, RoutedNet& out) const;
  bool on_track(const Node& n) const;
  // The Via1 stack (Metal1 pad, cut, Metal2 pad) a block router drops on a pin at node n.
  std::vector<Piece> access_pieces(const Node& n, int variant) const;
  // -1 if no Via1 fits at n for this net, else the pads' orientation (see access_pieces).
  int access_legal(const Node& n, const std::string& net, const std::vector<Obstacle>& obstacles) const;

  Coord half_[4], space_[4], min_area_[3];   // per RouteLayer: wire half width, spacing, min area
  Coord cont_half_, poly_pad_half_, m1_pad_half_x_;
  Coord via1_half_, v1_m1_half_x_, v1_m1_half_y_, v1_m2_half_x_, v1_m2_half_y_;
  Coord poly_active_space_, m2_pitch_, m1_pitch_, via_cost_;
  RouteGrid grid_;
  std::vector<Obstacle> fixed_;
  std::vector<Rect> actives_;
  bool allow_metal2_;
  bool metal2_vertical_;
};

}  // namespace yarq

// A cell's stick recipe: transistor columns left to right, diffusion runs, pins.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "../geom.h"

namespace yarq {

struct Column {
  bool is_gate = false;
  std::string gate_net;          // gate column: the net on its poly (NMOS half when split)
  std::string gate_net_p;        // PMOS half's net; differs from gate_net only in 'g NNET PNET' (split poly)
  bool split() const { return is_gate && gate_net_p != gate_net; }
  std::string p_net, n_net;      // diffusion column: "-" where the side has no contact
  Coord extra_space_nm = 0;      // 'gap NM' before this column: room for gate contacts
  int line = 0;
};

struct Run {                     // one unbroken diffusion strip on each side
  Coord wn_nm = 0, wp_nm = 0;
  std::vector<Column> columns;
  int line = 0;
};

struct Pin {
  std::string net;
  std::string direction;         // input | output
  int line = 0;
};

struct Recipe {
  std::string path;
  std::string cell;
  std::string kind = "logic";    // logic | tap | fill
  bool metal2 = false;           // 'route metal2': the cell may use Metal2 inside (multi-stage cells)
  // 'route metal2 vertical': Metal2 across the cell costs four times Metal2 along it. A block router's
  // Metal2 runs vertically; a horizontal in-cell strap closes every track it crosses (issue 15: alu32's
  // detailed route stalled on A221OI_X1's two straps).
  bool metal2_vertical = false;
  int width_sites = 0;           // fixed width for tap/fill, minimum for logic
  std::vector<Pin> pins;
  std::vector<Run> runs;
  std::vector<std::pair<std::string, std::string>> functions;  // 'function Y = !A': read by the view writers
  std::map<std::string, Coord> tech_overrides;  // 'set key value': variants for rule recipes
  std::map<std::string, std::pair<Coord, Coord>> pin_nudges;  // 'nudge_pin NET dx dy'
  std::map<std::string, std::pair<Coord, Coord>> label_nudges;  // 'nudge_label NET dx dy': text only, pin stays

  static Recipe load(const std::string& path);  // throws "file:line: problem"
};

}  // namespace yarq

#include "recipe.h"

#include <cctype>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace yarq {

namespace {

bool is_net_name(const std::string& s) {
  if (s.empty() || !(std::isalpha(static_cast<unsigned char>(s[0])) || s[0] == '_')) return false;
  for (char c : s)
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
  return true;
}

Coord parse_coord(const std::string& s, const std::string& where, const std::string& what) {
  size_t pos = 0;
  Coord v = 0;
  try {
    v = std::stoll(s, &pos);
  } catch (...) {
    pos = 0;
  }
  if (pos != s.size() || s.empty()) throw std::runtime_error(where + what + " must be an integer in nm, got '" + s + "'");
  return v;
}

}  // namespace

Recipe Recipe::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot open recipe");
  Recipe r;
  r.path = path;
  std::string line;
  int lineno = 0;
  Coord pending_gap = 0;
  while (std::getline(in, line)) {
    ++lineno;
    auto hash = line.find('#');
    if (hash != std::string::npos) line.resize(hash);
    std::istringstream in_words(line);
    std::vector<std::string> w;
    for (std::string t; in_words >> t;) w.push_back(t);
    if (w.empty()) continue;
    const std::string where = path + ":" + std::to_string(lineno) + ": ";
    auto need = [&](size_t n, const char* usage) {
      if (w.size() != n) throw std::runtime_error(where + "expected '" + usage + "'");
    };
    const std::string& key = w[0];
    if (key == "cell") {
      need(2, "cell NAME");
      r.cell = w[1];
    } else if (key == "kind") {
      need(2, "kind logic|tap|fill");
      if (w[1] != "logic" && w[1] != "tap" && w[1] != "fill")
        throw std::runtime_error(where + "unknown kind '" + w[1] + "'");
      r.kind = w[1];
    } else if (key == "width_sites") {
      need(2, "width_sites N");
      r.width_sites = static_cast<int>(parse_coord(w[1], where, "width_sites"));
      if (r.width_sites < 1) throw std::runtime_error(where + "width_sites must be >= 1");
    } else if (key == "pin") {
      need(3, "pin NET input|output");
      if (!is_net_name(w[1])) throw std::runtime_error(where + "bad net name '" + w[1] + "'");
      if (w[2] != "input" && w[2] != "output")
        throw std::runtime_error(where + "pin direction must be input or output, got '" + w[2] + "'");
      r.pins.push_back({w[1], w[2], lineno});
    } else if (key == "run") {
      Run run;
      run.line = lineno;
      for (size_t i = 1; i < w.size(); ++i) {
        auto eq = w[i].find('=');
        std::string k = w[i].substr(0, eq);
        if (eq == std::string::npos || (k != "wn" && k != "wp"))
          throw std::runtime_error(where + "run takes wn=NM wp=NM, got '" + w[i] + "'");
        Coord v = parse_coord(w[i].substr(eq + 1), where, k);
        (k == "wn" ? run.wn_nm : run.wp_nm) = v;
      }
      if (run.wn_nm <= 0 || run.wp_nm <= 0) throw std::runtime_error(where + "run needs wn= and wp=");
      r.runs.push_back(run);
    } else if (key == "route") {
      if (w.size() != 2 && w.size() != 3) throw std::runtime_error(where + "expected 'route metal2 [vertical]'");
      if (w[1] != "metal2") throw std::runtime_error(where + "route takes 'metal2', got '" + w[1] + "'");
      if (w.size() > 2 && w[2] != "vertical")
        throw std::runtime_error(where + "route metal2 takes only 'vertical' after it, got '" + w[2] + "'");
      r.metal2 = true;
      r.metal2_vertical = w.size() > 2;
    } else if (key == "gap") {
      need(2, "gap NM");
      pending_gap = parse_coord(w[1], where, "gap");
      if (pending_gap <= 0 || pending_gap % 5) throw std::runtime_error(where + "gap must be a positive multiple of 5 nm");
    } else if (key == "d" || key == "g") {
      if (r.runs.empty()) throw std::runtime_error(where + "column before any 'run' line");
      Column c;
      c.line = lineno;
      if (key == "g") {
        // 'g NET' one gate over both actives; 'g NNET PNET' cuts the poly between the two contact rows
        // (transmission gates: the NMOS and PMOS of one column driven by opposite nets).
        if (w.size() != 2 && w.size() != 3) throw std::runtime_error(where + "expected 'g NET' or 'g NNET PNET'");
        for (size_t i = 1; i < w.size(); ++i)
          if (!is_net_name(w[i])) throw std::runtime_error(where + "bad net name '" + w[i] + "'");
        c.is_gate = true;
        c.gate_net = w[1];
        c.gate_net_p = w.back();
      } else {
        need(3, "d PNET|- NNET|-");
        for (int i : {1, 2})
          if (w[i] != "-" && !is_net_name(w[i])) throw std::runtime_error(where + "bad net name '" + w[i] + "'");
        c.p_net = w[1];
        c.n_net = w[2];
      }
      c.extra_space_nm = pending_gap;
      pending_gap = 0;
      r.runs.back().columns.push_back(c);
    } else if (key == "function") {
      if (w.size() < 4 || w[2] != "=") throw std::runtime_error(where + "expected 'function OUT = EXPR'");
      std::string expr;
      for (size_t i = 3; i < w.size(); ++i) expr += (i > 3 ? " " : "") + w[i];
      r.functions.push_back({w[1], expr});
    } else if (key == "set") {
      need(3, "set TECHKEY VALUE");
      r.tech_overrides[w[1]] = parse_coord(w[2], where, w[1]);
    } else if (key == "nudge_pin") {
      need(4, "nudge_pin NET DX DY");
      r.pin_nudges[w[1]] = {parse_coord(w[2], where, "dx"), parse_coord(w[3], where, "dy")};
    } else if (key == "nudge_label") {
      need(4, "nudge_label NET DX DY");
      r.label_nudges[w[1]] = {parse_coord(w[2], where, "dx"), parse_coord(w[3], where, "dy")};
    } else {
      throw std::runtime_error(where + "unknown keyword '" + key + "'");
    }
  }
  if (r.cell.empty()) throw std::runtime_error(path + ":1: missing 'cell NAME'");
  if (r.kind == "logic") {
    if (r.runs.empty()) throw std::runtime_error(path + ": logic cell has no 'run'");
    for (const Run& run : r.runs) {
      const auto& c = run.columns;
      const std::string where = path + ":" + std::to_string(run.line) + ": ";
      if (c.size() < 3 || c.front().is_gate || c.back().is_gate)
        throw std::runtime_error(where + "a run starts and ends with a 'd' column and holds a gate");
      for (size_t i = 1; i < c.size(); ++i)
        if (!c[i].is_gate && !c[i - 1].is_gate)
          throw std::runtime_error(path + ":" + std::to_string(c[i].line) + ": two 'd' columns in a row; start a new 'run' for a diffusion break");
    }
    std::set<std::string> seen;
    for (const Pin& p : r.pins)
      if (!seen.insert(p.net).second)
        throw std::runtime_error(path + ":" + std::to_string(p.line) + ": pin '" + p.net + "' declared twice");
  } else if (r.width_sites == 0) {
    throw std::runtime_error(path + ": " + r.kind + " cell needs width_sites");
  }
  return r;
}

}  // namespace yarq

#include "tech.h"

#include <fstream>
#include <sstream>
#include <stdexcept>

namespace yarq {

namespace {
bool parse_int(const std::string& s, Coord& out) {
  if (s.empty()) return false;
  size_t pos = 0;
  try {
    out = std::stoll(s, &pos);
  } catch (...) {
    return false;
  }
  return pos == s.size();
}
}  // namespace

Tech Tech::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot open tech file");
  Tech tech;
  tech.path_ = path;
  std::string line;
  int lineno = 0;
  while (std::getline(in, line)) {
    ++lineno;
    auto hash = line.find('#');
    if (hash != std::string::npos) line.resize(hash);
    std::istringstream words(line);
    std::string key;
    if (!(words >> key)) continue;
    auto where = path + ":" + std::to_string(lineno) + ": ";
    if (key == "layer") {
      Layer l;
      std::string gl, gd;
      Coord n = 0, d = 0;
      if (!(words >> l.name >> gl >> gd) || !parse_int(gl, n) || !parse_int(gd, d))
        throw std::runtime_error(where + "layer needs: name gds_layer gds_datatype");
      l.gds_layer = static_cast<int>(n);
      l.gds_datatype = static_cast<int>(d);
      tech.layers_[l.name] = l;
      continue;
    }
    std::string value, extra;
    if (!(words >> value) || (words >> extra))
      throw std::runtime_error(where + "expected 'key value', got '" + line + "'");
    Coord n = 0;
    if (parse_int(value, n))
      tech.nums_[key] = n;
    else
      tech.texts_[key] = value;
  }
  return tech;
}

Coord Tech::num(const std::string& key) const {
  auto it = nums_.find(key);
  if (it == nums_.end()) throw std::runtime_error(path_ + ": missing number '" + key + "'");
  return it->second;
}

std::string Tech::text(const std::string& key) const {
  auto it = texts_.find(key);
  if (it == texts_.end()) throw std::runtime_error(path_ + ": missing text '" + key + "'");
  return it->second;
}

const Layer& Tech::layer(const std::string& name) const {
  auto it = layers_.find(name);
  if (it == layers_.end()) throw std::runtime_error(path_ + ": unknown layer '" + name + "'");
  return it->second;
}

}  // namespace yarq

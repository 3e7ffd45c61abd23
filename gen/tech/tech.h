// The template and rule table, read from one file (tech/yarq.tech).
#pragma once
#include <map>
#include <string>

#include "../geom.h"

namespace yarq {

class Tech {
 public:
  // Throws std::runtime_error("file:line: problem") on malformed input.
  static Tech load(const std::string& path);
  Coord num(const std::string& key) const;   // throws naming the missing key
  std::string text(const std::string& key) const;
  const Layer& layer(const std::string& name) const;
  const std::map<std::string, Layer>& layers() const { return layers_; }
  void set(const std::string& key, Coord value) { nums_[key] = value; }
  bool has(const std::string& key) const { return nums_.count(key) > 0; }

 private:
  std::string path_;
  std::map<std::string, Coord> nums_;
  std::map<std::string, std::string> texts_;
  std::map<std::string, Layer> layers_;
};

}  // namespace yarq

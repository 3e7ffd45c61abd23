// Small value types shared by the generator: integer nm coordinates only.
#pragma once
#include <algorithm>
#include <cstdint>
#include <string>
#include <vector>

namespace yarq {

using Coord = std::int64_t;  // 1 dbu = 1 nm

struct Rect {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  Coord area() const { return width() * height(); }
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  bool contains(Coord x, Coord y) const { return x >= x0 && x <= x1 && y >= y0 && y <= y1; }
  Rect grown(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
  static Rect around(Coord cx, Coord cy, Coord half_w, Coord half_h) {
    return {cx - half_w, cy - half_h, cx + half_w, cy + half_h};
  }
  static Rect spanning(Coord ax, Coord ay, Coord bx, Coord by) {
    return {std::min(ax, bx), std::min(ay, by), std::max(ax, bx), std::max(ay, by)};
  }
};

// Squared Euclidean distance between two rectangles (0 if they touch or overlap).
inline Coord distance2(const Rect& a, const Rect& b) {
  Coord dx = std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1});
  Coord dy = std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1});
  return dx * dx + dy * dy;
}

struct Layer {
  std::string name;
  int gds_layer = 0;
  int gds_datatype = 0;
};

struct Shape {
  std::string layer;  // tech layer name
  Rect rect;
  std::string net;    // empty when it carries no net
};

struct Label {
  std::string layer;
  Coord x = 0, y = 0;
  std::string text;
};

struct CellLayout {
  std::string name;
  std::vector<Shape> shapes;
  std::vector<Label> labels;
};

// Area of the union of rectangles (coordinate compression; cells hold few shapes).
Coord union_area(const std::vector<Rect>& rects);

}  // namespace yarq

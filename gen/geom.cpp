#include "geom.h"

namespace yarq {

Coord union_area(const std::vector<Rect>& rects) {
  std::vector<Coord> xs, ys;
  for (const Rect& r : rects) {
    xs.push_back(r.x0); xs.push_back(r.x1);
    ys.push_back(r.y0); ys.push_back(r.y1);
  }
  std::sort(xs.begin(), xs.end());
  xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
  std::sort(ys.begin(), ys.end());
  ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
  Coord total = 0;
  for (size_t i = 0; i + 1 < xs.size(); ++i)
    for (size_t j = 0; j + 1 < ys.size(); ++j) {
      Coord cx = (xs[i] + xs[i + 1]) / 2, cy = (ys[j] + ys[j + 1]) / 2;
      for (const Rect& r : rects)
        if (cx > r.x0 && cx < r.x1 && cy > r.y0 && cy < r.y1) {
          total += (xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]);
          break;
        }
    }
  return total;
}

}  // namespace yarq

#include "gds_writer.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>

namespace yarq {

namespace {

enum Record : unsigned {
  HEADER = 0x0002, BGNLIB = 0x0102, LIBNAME = 0x0206, UNITS = 0x0305,
  ENDLIB = 0x0400, BGNSTR = 0x0502, STRNAME = 0x0606, ENDSTR = 0x0700,
  BOUNDARY = 0x0800, TEXT = 0x0C00, LAYER = 0x0D02, DATATYPE = 0x0E02,
  XY = 0x1003, ENDEL = 0x1100, TEXTTYPE = 0x1602, STRING = 0x1906,
};

class Stream {
 public:
  void record(unsigned type, const std::string& payload = "") {
    size_t len = 4 + payload.size();
    bytes_ += static_cast<char>((len >> 8) & 0xff);
    bytes_ += static_cast<char>(len & 0xff);
    bytes_ += static_cast<char>((type >> 8) & 0xff);
    bytes_ += static_cast<char>(type & 0xff);
    bytes_ += payload;
  }
  static std::string int2(std::initializer_list<int> values) {
    std::string s;
    for (int v : values) {
      s += static_cast<char>((v >> 8) & 0xff);
      s += static_cast<char>(v & 0xff);
    }
    return s;
  }
  static std::string int4(const std::vector<Coord>& values) {
    std::string s;
    for (Coord c : values) {
      if (c > INT32_MAX || c < INT32_MIN) throw std::runtime_error("coordinate out of GDSII range");
      auto v = static_cast<std::uint32_t>(static_cast<std::int32_t>(c));
      for (int shift = 24; shift >= 0; shift -= 8) s += static_cast<char>((v >> shift) & 0xff);
    }
    return s;
  }
  static std::string str(const std::string& text) {
    std::string s = text;
    if (s.size() % 2) s += '\0';
    return s;
  }
  const std::string& bytes() const { return bytes_; }

 private:
  std::string bytes_;
};

}  // namespace

std::string gds_real8(double value) {
  std::string out(8, '\0');
  if (value == 0.0) return out;
  unsigned char sign = value < 0 ? 0x80 : 0;
  double mant = std::fabs(value);
  int exponent = 64;
  while (mant >= 1.0) { mant /= 16.0; ++exponent; }
  while (mant < 1.0 / 16.0) { mant *= 16.0; --exponent; }
  auto bits = static_cast<std::uint64_t>(std::llround(mant * std::pow(2.0, 56)));
  if (bits >> 56) { bits >>= 4; ++exponent; }  // rounding carried into a new hex digit
  out[0] = static_cast<char>(sign | (exponent & 0x7f));
  for (int i = 1; i < 8; ++i) out[i] = static_cast<char>((bits >> (8 * (7 - i))) & 0xff);
  return out;
}

void write_gds(const std::string& path, const std::string& libname,
               const std::vector<CellLayout>& cells, const Tech& tech) {
  Stream s;
  const auto date = Stream::int2({2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0});  // fixed: reproducible bytes
  s.record(HEADER, Stream::int2({600}));
  s.record(BGNLIB, date);
  s.record(LIBNAME, Stream::str(libname));
  s.record(UNITS, gds_real8(1e-3) + gds_real8(1e-9));
  for (const CellLayout& cell : cells) {
    s.record(BGNSTR, date);
    s.record(STRNAME, Stream::str(cell.name));
    for (const Shape& shape : cell.shapes) {
      const Layer& l = tech.layer(shape.layer);
      const Rect& r = shape.rect;
      if (r.empty()) throw std::runtime_error(cell.name + ": empty rectangle on " + shape.layer);
      s.record(BOUNDARY);
      s.record(LAYER, Stream::int2({l.gds_layer}));
      s.record(DATATYPE, Stream::int2({l.gds_datatype}));
      s.record(XY, Stream::int4({r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0}));
      s.record(ENDEL);
    }
    for (const Label& label : cell.labels) {
      const Layer& l = tech.layer(label.layer);
      s.record(TEXT);
      s.record(LAYER, Stream::int2({l.gds_layer}));
      s.record(TEXTTYPE, Stream::int2({l.gds_datatype}));
      s.record(XY, Stream::int4({label.x, label.y}));
      s.record(STRING, Stream::str(label.text));
      s.record(ENDEL);
    }
    s.record(ENDSTR);
  }
  s.record(ENDLIB);

  const std::string part = path + ".part";
  {
    std::ofstream out(part, std::ios::binary);
    if (!out) throw std::runtime_error(path + ": cannot write");
    out.write(s.bytes().data(), static_cast<std::streamsize>(s.bytes().size()));
    if (!out) throw std::runtime_error(path + ": write failed");
  }
  if (std::rename(part.c_str(), path.c_str()) != 0) {
    std::remove(part.c_str());
    throw std::runtime_error(path + ": cannot rename from " + part);
  }
}

}  // namespace yarq

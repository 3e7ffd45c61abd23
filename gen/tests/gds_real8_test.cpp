// Checks the GDSII real8 encoding against hand-computed bytes (the UNITS record's values).
#include <cstdio>
#include <string>

#include "gds/gds_writer.h"

static int check(double v, const unsigned char (&want)[8]) {
  std::string got = yarq::gds_real8(v);
  for (int i = 0; i < 8; ++i)
    if (static_cast<unsigned char>(got[i]) != want[i]) {
      std::printf("FAIL real8(%g) byte %d: %02x != %02x\n", v, i, static_cast<unsigned char>(got[i]), want[i]);
      return 1;
    }
  return 0;
}

int main() {
  int bad = 0;
  const unsigned char one[8] = {0x41, 0x10, 0, 0, 0, 0, 0, 0};
  const unsigned char milli[8] = {0x3e, 0x41, 0x89, 0x37, 0x4b, 0xc6, 0xa7, 0xf0};
  const unsigned char nano[8] = {0x39, 0x44, 0xb8, 0x2f, 0xa0, 0x9b, 0x5a, 0x54};
  bad += check(1.0, one);
  bad += check(1e-3, milli);
  bad += check(1e-9, nano);
  std::printf(bad ? "real8: FAIL\n" : "real8: ok\n");
  return bad ? 1 : 0;
}

// Minimal GDSII stream writer: boxes as BOUNDARY, labels as TEXT, 1 nm database unit.
#pragma once
#include <string>
#include <vector>

#include "../geom.h"
#include "../tech/tech.h"

namespace yarq {

// Writes all cells into one library file. Writes to path + ".part" and renames,
// so a failure never leaves a half-written GDS under the final name.
void write_gds(const std::string& path, const std::string& libname,
               const std::vector<CellLayout>& cells, const Tech& tech);

// Encodes a double as a GDSII 8-byte real (excess-64, base 16). Exposed for tests.
std::string gds_real8(double value);

}  // namespace yarq

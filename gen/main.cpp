// yarqgen: stick recipes in, one GDS per cell out.
//   yarqgen --tech tech/yarq.tech --outdir build/gds cells/INV_X1.stick ...
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "gds/gds_writer.h"
#include "stick/compile.h"
#include "stick/recipe.h"
#include "tech/tech.h"

int main(int argc, char** argv) {
  std::string tech_path, outdir, dump_dir;
  std::vector<std::string> recipes;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--tech" && i + 1 < argc) tech_path = argv[++i];
    else if (a == "--outdir" && i + 1 < argc) outdir = argv[++i];
    else if (a == "--dump" && i + 1 < argc) dump_dir = argv[++i];
    else if (!a.empty() && a[0] == '-') { std::cerr << "yarqgen: unknown option " << a << "\n"; return 2; }
    else recipes.push_back(a);
  }
  if (tech_path.empty() || outdir.empty() || recipes.empty()) {
    std::cerr << "usage: yarqgen --tech FILE --outdir DIR [--dump DIR] RECIPE...\n";
    return 2;
  }
  try {
    const yarq::Tech base = yarq::Tech::load(tech_path);
    for (const std::string& path : recipes) {
      yarq::Recipe recipe = yarq::Recipe::load(path);
      yarq::Tech tech = base;
      for (const auto& [key, value] : recipe.tech_overrides) {
        if (!tech.has(key)) throw std::runtime_error(path + ": 'set' of unknown tech key '" + key + "'");
        tech.set(key, value);
      }
      yarq::CellLayout cell = yarq::compile_cell(recipe, tech);
      yarq::write_gds(outdir + "/" + cell.name + ".gds", cell.name, {cell}, tech);
      if (!dump_dir.empty()) {  // the shapes as drawn, for the GDS read-back test
        std::ofstream dump(dump_dir + "/" + cell.name + ".shapes");
        for (const auto& s : cell.shapes) {
          const auto& l = tech.layer(s.layer);
          dump << l.gds_layer << "/" << l.gds_datatype << " " << s.rect.x0 << " " << s.rect.y0 << " "
               << s.rect.x1 << " " << s.rect.y1 << "\n";
        }
        for (const auto& t : cell.labels) {
          const auto& l = tech.layer(t.layer);
          dump << l.gds_layer << "/" << l.gds_datatype << " text " << t.text << " " << t.x << " " << t.y << "\n";
        }
      }
    }
  } catch (const std::exception& e) {
    std::cerr << "yarqgen: " << e.what() << "\n";
    return 1;
  }
  return 0;
}

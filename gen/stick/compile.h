// Compiles a stick recipe into rectangles on the template, routing its nets.
#pragma once
#include "../geom.h"
#include "../tech/tech.h"
#include "recipe.h"

namespace yarq {

// Throws std::runtime_error("<recipe path>: problem") when the recipe cannot be drawn.
CellLayout compile_cell(const Recipe& recipe, const Tech& tech);

}  // namespace yarq

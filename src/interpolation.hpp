#pragma once

#include <Eigen/Dense>

#include <vector>

namespace ecmis {

// bilinear over two increasing axes, rows of values along the first axis; a point outside either axis
// (beyond its first or last value) is an Error, and so is a table whose size does not match its axes
double bilinear(const std::vector<double>& rows, const std::vector<double>& columns, const Eigen::MatrixXd& values, double row,
                double column);

}

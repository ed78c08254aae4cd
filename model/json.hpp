// ------------------------------------------------------------------------------
// json.hpp : small JSON reader for parameter files
// ------------------------------------------------------------------------------
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace vt {

struct Json {
    enum class Kind { Null, Bool, Number, String, Array, Object } kind = Kind::Null;
    bool                        boolean = false;
    double                      number  = 0;
    std::string                 text;
    std::vector<Json>           items;
    std::map<std::string, Json> fields;

    const Json& at(const std::string& key) const;
    double      as_number() const;
    std::vector<double> as_numbers() const;
};

Json parse_json(const std::string& text);
Json read_json(const std::string& path);

}  // namespace vt

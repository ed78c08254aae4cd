// ------------------------------------------------------------------------------
// json.cpp : small JSON reader for parameter files
// ------------------------------------------------------------------------------
#include "json.hpp"

#include <cctype>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace vt {

namespace {

class Reader {
public:
    explicit Reader(const std::string& text) : text_(text) {}

    Json document() {
        Json value = any();
        space();
        if (at_ != text_.size()) fail("text after the document");
        return value;
    }

private:
    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error("json: " + what + " at offset " + std::to_string(at_));
    }

    void space() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    char peek() {
        space();
        if (at_ >= text_.size()) fail("unexpected end");
        return text_[at_];
    }

    void expect(char c) {
        if (peek() != c) fail(std::string("expected '") + c + "'");
        ++at_;
    }

    bool word(const char* w) {
        std::string s(w);
        if (text_.compare(at_, s.size(), s) == 0) { at_ += s.size(); return true; }
        return false;
    }

    Json any() {
        char c = peek();
        Json value;
        if (c == '{') {
            value.kind = Json::Kind::Object;
            ++at_;
            if (peek() == '}') { ++at_; return value; }
            while (true) {
                std::string key = string();
                expect(':');
                value.fields[key] = any();
                if (peek() == ',') { ++at_; continue; }
                expect('}');
                return value;
            }
        }
        if (c == '[') {
            value.kind = Json::Kind::Array;
            ++at_;
            if (peek() == ']') { ++at_; return value; }
            while (true) {
                value.items.push_back(any());
                if (peek() == ',') { ++at_; continue; }
                expect(']');
                return value;
            }
        }
        if (c == '"') {
            value.kind = Json::Kind::String;
            value.text = string();
            return value;
        }
        if (word("true"))  { value.kind = Json::Kind::Bool; value.boolean = true;  return value; }
        if (word("false")) { value.kind = Json::Kind::Bool; value.boolean = false; return value; }
        if (word("null"))  { return value; }

        const char* begin = text_.c_str() + at_;
        char* end = nullptr;
        value.number = std::strtod(begin, &end);
        if (end == begin) fail("unreadable value");
        at_ += static_cast<size_t>(end - begin);
        value.kind = Json::Kind::Number;
        return value;
    }

    std::string string() {
        expect('"');
        std::string out;
        while (at_ < text_.size() && text_[at_] != '"') {
            if (text_[at_] == '\\') {
                ++at_;
                if (at_ >= text_.size()) fail("broken escape");
                char e = text_[at_];
                out += (e == 'n') ? '\n' : (e == 't') ? '\t' : e;
            } else {
                out += text_[at_];
            }
            ++at_;
        }
        if (at_ >= text_.size()) fail("unterminated string");
        ++at_;
        return out;
    }

    const std::string& text_;
    size_t             at_ = 0;
};

}  // namespace

const Json& Json::at(const std::string& key) const {
    if (kind != Kind::Object) throw std::runtime_error("json: '" + key + "' asked of a non-object");
    auto found = fields.find(key);
    if (found == fields.end()) throw std::runtime_error("json: missing key '" + key + "'");
    return found->second;
}

double Json::as_number() const {
    if (kind != Kind::Number) throw std::runtime_error("json: expected a number");
    return number;
}

std::vector<double> Json::as_numbers() const {
    if (kind != Kind::Array) throw std::runtime_error("json: expected an array");
    std::vector<double> out;
    for (const Json& item : items) out.push_back(item.as_number());
    return out;
}

Json parse_json(const std::string& text) { return Reader(text).document(); }

Json read_json(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot open " + path);
    std::stringstream buffer;
    buffer << file.rdbuf();
    return parse_json(buffer.str());
}

}  // namespace vt

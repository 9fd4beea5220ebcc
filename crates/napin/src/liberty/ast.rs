//! A generic Liberty parser and printer.
//!
//! Grammar read: groups `kind (args) { ... }`, simple attributes
//! `name : value ;` (value quoted or bare, one or more bare words; the
//! trailing `;` may be missing at the end of a line), complex attributes
//! `name (a, b, ...) ;` (quoted strings or bare words, `;` optional at the
//! end of a line), `\` line continuations anywhere (also inside quoted
//! strings), and `/* */` comments. `define (...)` is an ordinary complex
//! attribute. A file holds exactly one top-level group.
//!
//! Comments carry no meaning: the reader skips them. A comment (or run of
//! comments) that stands right before an attribute or a group is kept on
//! it (`Attr::comment`, `Group::comment`) and printed again before it by
//! `to_text`, so that a merged library keeps the notes of its parts; a
//! comment anywhere else is dropped. A simple attribute written as one
//! quoted string keeps its quotes when printed (`Attr::quoted`).
//!
//! Every parse error names the file, the line and the offending token.
use crate::error::{Error, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::{Arc, OnceLock};

/// The file a group was read from, shared by all its groups: its path
/// (named in every error) and, once the file is parsed, its library-level
/// groups other than cells (templates, bus types, operating conditions),
/// so that a table or a bus can find the template or type it names.
pub struct Source {
    pub path: PathBuf,
    defs: OnceLock<Vec<Group>>,
}

impl Source {
    /// A source with no library-level definitions (for built groups).
    pub fn new(path: impl Into<PathBuf>) -> Arc<Source> {
        Arc::new(Source {
            path: path.into(),
            defs: OnceLock::new(),
        })
    }
}

impl std::fmt::Debug for Source {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "Source({})", self.path.display())
    }
}

/// The value of an attribute: `name : value ;` or `name (a, b) ;`.
/// Quoted strings are stored without their quotes.
#[derive(Debug, Clone, PartialEq)]
pub enum AttrValue {
    Simple(String),
    Complex(Vec<String>),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Attr {
    pub name: String,
    pub value: AttrValue,
    /// Source line for a parsed attribute; for a built one, a sequence
    /// number that orders it among its siblings in `Group::to_text`.
    pub line: usize,
    /// a simple value printed quoted even where `quote` would write it
    /// bare (`three_state : "OE_N" ;`, as the kit writes it); set by the
    /// parser for a value written as one quoted string
    pub quoted: bool,
    /// a `/* */` comment printed on the line before the attribute
    pub comment: Option<String>,
}

/// A Liberty group. `attrs` and `groups` are kept apart; their relative
/// order (which matters, e.g. `default_operating_conditions` after the
/// `operating_conditions` group it names) is kept through `line`:
/// `to_text` prints the children of a group in increasing `line`, an
/// attribute before a group on the same line.
#[derive(Debug, Clone)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    /// Source line of the group's keyword (or a sequence number, see `Attr::line`).
    pub line: usize,
    /// The file the group was read from (or a label for a built group),
    /// named in every error about this group.
    pub src: Arc<Source>,
    pub attrs: Vec<Attr>,
    pub groups: Vec<Group>,
    /// a `/* */` comment printed on the line before the group
    pub comment: Option<String>,
}

/// Read and parse a Liberty file.
pub fn parse_file(path: &Path) -> Result<Group> {
    let text = crate::error::read_to_string(path)?;
    parse_str(&text, path)
}

/// Parse Liberty text; `path` is named in errors and stored in the groups.
pub fn parse_str(text: &str, path: &Path) -> Result<Group> {
    let src = Source::new(path);
    let (toks, comments) = lex(text, path)?;
    let mut p = Parser {
        toks,
        comments,
        pos: 0,
        src: src.clone(),
    };
    let root = p.parse_file()?;
    // library-level definitions, held with a source of their own so that
    // the shared source does not refer to itself
    let plain = Source::new(path);
    let defs: Vec<Group> = root.groups.iter().filter(|g| g.kind != "cell").map(|g| g.with_source(&plain)).collect();
    let _ = src.defs.set(defs);
    Ok(root)
}

// ---------------------------------------------------------------- lexer

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Word(String),
    Str(String),
    LParen,
    RParen,
    LBrace,
    RBrace,
    Colon,
    Semi,
    Comma,
    Eof,
}

#[derive(Debug, Clone)]
struct Token {
    tok: Tok,
    /// physical line (1-based), for errors
    line: usize,
    /// logical line: a `\` continuation does not start a new one
    lline: usize,
}

fn show(t: &Tok) -> String {
    match t {
        Tok::Word(w) => format!("`{w}`"),
        Tok::Str(s) => {
            let short: String = s.chars().take(40).collect();
            if short.len() < s.len() {
                format!("\"{short}...\"")
            } else {
                format!("\"{short}\"")
            }
        }
        Tok::LParen => "`(`".into(),
        Tok::RParen => "`)`".into(),
        Tok::LBrace => "`{`".into(),
        Tok::RBrace => "`}`".into(),
        Tok::Colon => "`:`".into(),
        Tok::Semi => "`;`".into(),
        Tok::Comma => "`,`".into(),
        Tok::Eof => "end of file".into(),
    }
}

/// If `b[i]` is a `\` followed by optional blanks and a newline, the index
/// just past the newline.
fn continuation(b: &[u8], i: usize) -> Option<usize> {
    if b.get(i) != Some(&b'\\') {
        return None;
    }
    let mut j = i + 1;
    while j < b.len() && (b[j] == b' ' || b[j] == b'\t' || b[j] == b'\r') {
        j += 1;
    }
    if j < b.len() && b[j] == b'\n' {
        Some(j + 1)
    } else if j == b.len() {
        Some(j)
    } else {
        None
    }
}

fn is_word_byte(c: u8) -> bool {
    !(c.is_ascii_whitespace() || matches!(c, b'(' | b')' | b'{' | b'}' | b':' | b';' | b',' | b'"'))
}

/// The tokens, and the text of the comments that stand right before a
/// token, by the token's index.
fn lex(text: &str, path: &Path) -> Result<(Vec<Token>, BTreeMap<usize, String>)> {
    let b = text.as_bytes();
    let mut toks: Vec<Token> = Vec::new();
    let mut comments: BTreeMap<usize, String> = BTreeMap::new();
    let (mut i, mut line, mut lline) = (0usize, 1usize, 1usize);
    let err = |line: usize, msg: String| Error::parse(path, line, msg);
    while i < b.len() {
        let c = b[i];
        if c == b'\n' {
            line += 1;
            lline += 1;
            i += 1;
            continue;
        }
        if c.is_ascii_whitespace() {
            i += 1;
            continue;
        }
        if let Some(j) = continuation(b, i) {
            line += 1;
            i = j;
            continue;
        }
        if c == b'/' && b.get(i + 1) == Some(&b'*') {
            let start = line;
            let mut j = i + 2;
            loop {
                if j + 1 >= b.len() {
                    return Err(err(start, "comment `/*` is never closed".into()));
                }
                if b[j] == b'*' && b[j + 1] == b'/' {
                    break;
                }
                if b[j] == b'\n' {
                    line += 1;
                    lline += 1;
                }
                j += 1;
            }
            // each line trimmed, so that printing it indented and reading
            // it again gives the same text
            let body = text[i + 2..j].trim().lines().map(str::trim).collect::<Vec<_>>().join("\n");
            let e = comments.entry(toks.len()).or_default();
            if !e.is_empty() {
                e.push('\n');
            }
            e.push_str(&body);
            i = j + 2;
            continue;
        }
        let punct = match c {
            b'(' => Some(Tok::LParen),
            b')' => Some(Tok::RParen),
            b'{' => Some(Tok::LBrace),
            b'}' => Some(Tok::RBrace),
            b':' => Some(Tok::Colon),
            b';' => Some(Tok::Semi),
            b',' => Some(Tok::Comma),
            _ => None,
        };
        if let Some(tok) = punct {
            toks.push(Token { tok, line, lline });
            i += 1;
            continue;
        }
        if c == b'"' {
            let (start, start_l) = (line, lline);
            let mut s: Vec<u8> = Vec::new();
            let mut j = i + 1;
            loop {
                if j >= b.len() {
                    return Err(err(start, "quoted string is never closed".into()));
                }
                if let Some(k) = continuation(b, j) {
                    line += 1;
                    j = k;
                    continue;
                }
                match b[j] {
                    b'"' => break,
                    b'\\' if b.get(j + 1) == Some(&b'"') => {
                        s.push(b'"');
                        j += 2;
                    }
                    b'\n' => {
                        line += 1;
                        lline += 1;
                        s.push(b'\n');
                        j += 1;
                    }
                    ch => {
                        s.push(ch);
                        j += 1;
                    }
                }
            }
            let s = String::from_utf8(s).map_err(|_| err(start, "quoted string is not UTF-8".into()))?;
            toks.push(Token {
                tok: Tok::Str(s),
                line: start,
                lline: start_l,
            });
            i = j + 1;
            continue;
        }
        // a bare word
        let start = i;
        while i < b.len() && is_word_byte(b[i]) && !(b[i] == b'/' && b.get(i + 1) == Some(&b'*')) && continuation(b, i).is_none() {
            i += 1;
        }
        if i == start {
            return Err(err(line, format!("unexpected character `{}`", c as char)));
        }
        // slicing at ASCII boundaries of a &str keeps UTF-8 valid
        let w = text[start..i].to_string();
        toks.push(Token {
            tok: Tok::Word(w),
            line,
            lline,
        });
    }
    toks.push(Token {
        tok: Tok::Eof,
        line,
        lline: lline + 1,
    });
    Ok((toks, comments))
}

// ---------------------------------------------------------------- parser

struct Parser {
    toks: Vec<Token>,
    /// comment text before a token, by token index (see `lex`)
    comments: BTreeMap<usize, String>,
    pos: usize,
    src: Arc<Source>,
}

impl Parser {
    fn peek(&self) -> &Token {
        &self.toks[self.pos.min(self.toks.len() - 1)]
    }
    fn next(&mut self) -> Token {
        let t = self.peek().clone();
        if self.pos < self.toks.len() - 1 {
            self.pos += 1;
        }
        t
    }
    fn err(&self, t: &Token, msg: impl AsRef<str>) -> Error {
        Error::parse(self.src.path.as_path(), t.line, format!("{} (at {})", msg.as_ref(), show(&t.tok)))
    }

    fn parse_file(&mut self) -> Result<Group> {
        let at = self.pos;
        let t = self.next();
        let name = match &t.tok {
            Tok::Word(w) => w.clone(),
            _ => return Err(self.err(&t, "expected a top-level group such as `library (name) {`")),
        };
        let item = self.statement(name, t.clone())?;
        let mut g = match item {
            Item::Group(g) => g,
            Item::Attr(_) => return Err(self.err(&t, "expected a top-level group, found an attribute")),
        };
        g.comment = self.comments.remove(&at);
        loop {
            let t = self.next();
            match t.tok {
                Tok::Semi => continue,
                Tok::Eof => return Ok(g),
                _ => return Err(self.err(&t, "unexpected text after the top-level group")),
            }
        }
    }

    /// After `name` has been read: a simple attribute, complex attribute or group.
    fn statement(&mut self, name: String, name_tok: Token) -> Result<Item> {
        let t = self.next();
        match t.tok {
            Tok::Colon => {
                let value = self.simple_value(&name, &name_tok)?;
                let (value, quoted) = value;
                Ok(Item::Attr(Attr {
                    name,
                    value: AttrValue::Simple(value),
                    line: name_tok.line,
                    quoted,
                    comment: None,
                }))
            }
            Tok::LParen => {
                let args = self.args(&name)?;
                let close_lline = self.toks[self.pos - 1].lline;
                let t = self.peek().clone();
                match t.tok {
                    Tok::LBrace => {
                        self.next();
                        let mut g = Group {
                            kind: name,
                            args,
                            line: name_tok.line,
                            src: self.src.clone(),
                            attrs: Vec::new(),
                            groups: Vec::new(),
                            comment: None,
                        };
                        self.body(&mut g)?;
                        Ok(Item::Group(g))
                    }
                    Tok::Semi => {
                        self.next();
                        Ok(Item::Attr(Attr {
                            name,
                            value: AttrValue::Complex(args),
                            line: name_tok.line,
                            quoted: false,
                            comment: None,
                        }))
                    }
                    Tok::RBrace | Tok::Eof => Ok(Item::Attr(Attr {
                        name,
                        value: AttrValue::Complex(args),
                        line: name_tok.line,
                        quoted: false,
                        comment: None,
                    })),
                    _ if t.lline > close_lline => Ok(Item::Attr(Attr {
                        name,
                        value: AttrValue::Complex(args),
                        line: name_tok.line,
                        quoted: false,
                        comment: None,
                    })),
                    _ => Err(self.err(&t, format!("after `{name} (...)` expected `{{` or `;`"))),
                }
            }
            _ => Err(self.err(&t, format!("after `{name}` expected `:` or `(`"))),
        }
    }

    /// The value of a simple attribute, and whether it was one quoted string.
    fn simple_value(&mut self, name: &str, name_tok: &Token) -> Result<(String, bool)> {
        let first = self.next();
        let mut parts: Vec<(bool, String)> = Vec::new();
        match &first.tok {
            Tok::Word(w) => parts.push((false, w.clone())),
            Tok::Str(s) => parts.push((true, s.clone())),
            _ => return Err(self.err(&first, format!("attribute `{name}` has no value"))),
        }
        let mut last_lline = first.lline;
        loop {
            let t = self.peek().clone();
            match &t.tok {
                Tok::Semi => {
                    self.next();
                    break;
                }
                Tok::RBrace | Tok::Eof => break,
                _ if t.lline > last_lline => break, // `;` missing at end of line
                Tok::Word(w) => {
                    parts.push((false, w.clone()));
                    last_lline = t.lline;
                    self.next();
                }
                Tok::Str(s) => {
                    parts.push((true, s.clone()));
                    last_lline = t.lline;
                    self.next();
                }
                _ => return Err(self.err(&t, format!("unexpected token in the value of `{name}`"))),
            }
        }
        if parts.len() > 1 && parts.iter().any(|p| p.0) {
            return Err(Error::parse(
                self.src.path.as_path(),
                name_tok.line,
                format!("value of `{name}` mixes a quoted string with other words"),
            ));
        }
        let quoted = parts.len() == 1 && parts[0].0;
        Ok((parts.into_iter().map(|p| p.1).collect::<Vec<_>>().join(" "), quoted))
    }

    /// Arguments after `(` up to and including `)`.
    fn args(&mut self, name: &str) -> Result<Vec<String>> {
        let mut args = Vec::new();
        if self.peek().tok == Tok::RParen {
            self.next();
            return Ok(args);
        }
        loop {
            let mut parts: Vec<String> = Vec::new();
            loop {
                let t = self.peek().clone();
                match &t.tok {
                    Tok::Word(w) => {
                        parts.push(w.clone());
                        self.next();
                    }
                    Tok::Str(s) => {
                        parts.push(s.clone());
                        self.next();
                    }
                    Tok::Comma | Tok::RParen => break,
                    _ => return Err(self.err(&t, format!("unexpected token in the arguments of `{name}`"))),
                }
            }
            let t = self.next();
            if parts.is_empty() {
                return Err(self.err(&t, format!("empty argument in `{name} (...)`")));
            }
            args.push(parts.join(" "));
            if t.tok == Tok::RParen {
                return Ok(args);
            }
        }
    }

    /// Statements up to and including the closing `}`.
    fn body(&mut self, g: &mut Group) -> Result<()> {
        loop {
            let at = self.pos;
            let t = self.next();
            match &t.tok {
                Tok::RBrace => return Ok(()),
                Tok::Semi => continue,
                Tok::Word(w) => {
                    let comment = self.comments.remove(&at);
                    match self.statement(w.clone(), t.clone())? {
                        Item::Attr(mut a) => {
                            a.comment = comment;
                            g.attrs.push(a)
                        }
                        Item::Group(mut c) => {
                            c.comment = comment;
                            g.groups.push(c)
                        }
                    }
                }
                Tok::Eof => {
                    return Err(Error::parse(
                        self.src.path.as_path(),
                        t.line,
                        format!("end of file inside `{}` opened at line {}", g.describe_short(), g.line),
                    ))
                }
                _ => return Err(self.err(&t, format!("expected an attribute, a group or `}}` in `{}`", g.describe_short()))),
            }
        }
    }
}

enum Item {
    Attr(Attr),
    Group(Group),
}

// ---------------------------------------------------------------- helpers

/// Parse one number, quoted or bare; `None` if it is not a finite number.
pub fn parse_number(s: &str) -> Option<f64> {
    let s = s.trim();
    // refuse spellings such as `inf` and `NaN` that Rust would accept
    if s.is_empty() || s.bytes().any(|c| c.is_ascii_alphabetic() && c != b'e' && c != b'E') {
        return None;
    }
    s.parse::<f64>().ok().filter(|v| v.is_finite())
}

/// Parse a list of numbers such as `"0.01, 0.26, 0.51"`. `None` when any
/// entry is not a number or the list is empty.
pub fn parse_number_list(s: &str) -> Option<Vec<f64>> {
    let v: Option<Vec<f64>> = s
        .split(|c: char| c == ',' || c.is_whitespace())
        .filter(|t| !t.is_empty())
        .map(parse_number)
        .collect();
    v.filter(|v| !v.is_empty())
}

impl Group {
    /// A new, empty group (for building output).
    pub fn new(kind: &str, args: Vec<String>, line: usize, src: Arc<Source>) -> Group {
        Group {
            kind: kind.to_string(),
            args,
            line,
            src,
            attrs: Vec::new(),
            groups: Vec::new(),
            comment: None,
        }
    }

    /// The file the group was read from (or the label of a built group).
    pub fn path(&self) -> &Path {
        &self.src.path
    }

    /// A copy of the group and its children with another source.
    pub fn with_source(&self, src: &Arc<Source>) -> Group {
        Group {
            kind: self.kind.clone(),
            args: self.args.clone(),
            line: self.line,
            src: src.clone(),
            attrs: self.attrs.clone(),
            groups: self.groups.iter().map(|g| g.with_source(src)).collect(),
            comment: self.comment.clone(),
        }
    }

    /// A library-level group (not a cell) of the file this group was parsed
    /// from, such as `lu_table_template (name)` or `type (name)`; `None`
    /// for a group that was built rather than parsed.
    pub fn library_group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.src.defs.get()?.iter().find(|g| g.kind == kind && g.has_name(name))
    }

    /// The first argument, the group's name as Liberty uses it.
    pub fn name(&self) -> Option<&str> {
        self.args.first().map(|s| s.as_str())
    }

    /// True when one of the arguments equals `name` (`pin (A, B)` names two pins).
    pub fn has_name(&self, name: &str) -> bool {
        self.args.iter().any(|a| a == name)
    }

    /// `kind (name)` and its line, for messages.
    pub fn describe_short(&self) -> String {
        format!("{} ({})", self.kind, self.args.join(", "))
    }

    /// `kind (name) at line N`, for messages.
    pub fn describe(&self) -> String {
        format!("{} at line {}", self.describe_short(), self.line)
    }

    /// An `Error::Attr` about attribute `attr` of this group.
    pub fn attr_error(&self, attr: &str, msg: impl AsRef<str>) -> Error {
        Error::Attr {
            path: self.src.path.clone(),
            attr: attr.to_string(),
            msg: format!("in {}: {}", self.describe(), msg.as_ref()),
        }
    }

    /// Child groups of one kind.
    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    /// The child group of `kind` that has `name` among its arguments.
    pub fn find_group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups.iter().find(|g| g.kind == kind && g.has_name(name))
    }

    /// All attributes with this name, in order.
    pub fn attrs_named<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Attr> + 'a {
        self.attrs.iter().filter(move |a| a.name == name)
    }

    /// The attribute with this name; an error if it is given more than once.
    pub fn single_attr(&self, name: &str) -> Result<Option<&Attr>> {
        let all: Vec<&Attr> = self.attrs.iter().filter(|a| a.name == name).collect();
        match all.len() {
            0 => Ok(None),
            1 => Ok(Some(all[0])),
            _ => Err(self.attr_error(
                name,
                format!(
                    "given {} times (lines {})",
                    all.len(),
                    all.iter().map(|a| a.line.to_string()).collect::<Vec<_>>().join(", ")
                ),
            )),
        }
    }

    /// A simple attribute's value, `None` when absent; an error if it is
    /// written in the complex form or given twice.
    pub fn simple(&self, name: &str) -> Result<Option<&str>> {
        match self.single_attr(name)? {
            None => Ok(None),
            Some(Attr {
                value: AttrValue::Simple(s), ..
            }) => Ok(Some(s.as_str())),
            Some(a) => Err(self.attr_error(name, format!("line {}: expected `{name} : value ;`, found the complex form", a.line))),
        }
    }

    /// A required simple attribute.
    pub fn req_simple(&self, name: &str) -> Result<&str> {
        self.simple(name)?.ok_or_else(|| self.attr_error(name, "missing"))
    }

    /// An optional simple attribute as a number.
    pub fn opt_f64(&self, name: &str) -> Result<Option<f64>> {
        match self.simple(name)? {
            None => Ok(None),
            Some(s) => {
                let line = self.single_attr(name)?.map(|a| a.line).unwrap_or(self.line);
                parse_number(s)
                    .map(Some)
                    .ok_or_else(|| self.attr_error(name, format!("line {line}: `{s}` is not a number")))
            }
        }
    }

    /// A required simple attribute as a number.
    pub fn attr_f64(&self, name: &str) -> Result<f64> {
        self.opt_f64(name)?.ok_or_else(|| self.attr_error(name, "missing"))
    }

    /// An optional `true`/`false` attribute.
    pub fn opt_bool(&self, name: &str) -> Result<Option<bool>> {
        match self.simple(name)? {
            None => Ok(None),
            Some("true") => Ok(Some(true)),
            Some("false") => Ok(Some(false)),
            Some(s) => Err(self.attr_error(name, format!("`{s}` is neither true nor false"))),
        }
    }

    /// A complex attribute's arguments, `None` when absent.
    pub fn complex(&self, name: &str) -> Result<Option<&[String]>> {
        match self.single_attr(name)? {
            None => Ok(None),
            Some(Attr {
                value: AttrValue::Complex(v), ..
            }) => Ok(Some(v.as_slice())),
            Some(a) => Err(self.attr_error(name, format!("line {}: expected `{name} (...) ;`, found the simple form", a.line))),
        }
    }

    /// Add a simple attribute (for building output).
    pub fn push_simple(&mut self, name: &str, value: impl Into<String>, line: usize) {
        self.attrs.push(Attr {
            name: name.to_string(),
            value: AttrValue::Simple(value.into()),
            line,
            quoted: false,
            comment: None,
        });
    }

    /// Add a simple attribute printed quoted (for building output).
    pub fn push_quoted(&mut self, name: &str, value: impl Into<String>, line: usize) {
        self.push_simple(name, value, line);
        if let Some(a) = self.attrs.last_mut() {
            a.quoted = true;
        }
    }

    /// Add a complex attribute (for building output).
    pub fn push_complex(&mut self, name: &str, args: Vec<String>, line: usize) {
        self.attrs.push(Attr {
            name: name.to_string(),
            value: AttrValue::Complex(args),
            line,
            quoted: false,
            comment: None,
        });
    }

    /// Equal kinds, arguments, attribute names and values and child groups,
    /// in order; lines, paths, comments and quoting are not compared.
    pub fn content_eq(&self, other: &Group) -> bool {
        self.kind == other.kind
            && self.args == other.args
            && self.attrs.len() == other.attrs.len()
            && self.attrs.iter().zip(&other.attrs).all(|(a, b)| a.name == b.name && a.value == b.value)
            && self.groups.len() == other.groups.len()
            && self.groups.iter().zip(&other.groups).all(|(a, b)| a.content_eq(b))
    }

    /// Print the group back as Liberty text.
    pub fn to_text(&self) -> String {
        let mut out = String::new();
        self.write_into(&mut out, 0);
        out
    }

    fn write_into(&self, out: &mut String, depth: usize) {
        let ind = "  ".repeat(depth);
        write_comment(out, &ind, self.comment.as_deref());
        let args: Vec<String> = self.args.iter().map(|a| quote(a)).collect();
        out.push_str(&format!("{ind}{} ({}) {{\n", self.kind, args.join(", ")));
        // children in line order, an attribute before a group on a tie
        let mut items: Vec<(usize, usize, usize)> = Vec::new(); // (line, 0 attr / 1 group, index)
        items.extend(self.attrs.iter().enumerate().map(|(i, a)| (a.line, 0, i)));
        items.extend(self.groups.iter().enumerate().map(|(i, g)| (g.line, 1, i)));
        items.sort();
        let cind = "  ".repeat(depth + 1);
        for (_, k, i) in items {
            if k == 1 {
                self.groups[i].write_into(out, depth + 1);
                continue;
            }
            let a = &self.attrs[i];
            write_comment(out, &cind, a.comment.as_deref());
            match &a.value {
                AttrValue::Simple(v) if a.quoted => out.push_str(&format!("{cind}{} : \"{}\" ;\n", a.name, v.replace('"', "\\\""))),
                AttrValue::Simple(v) => out.push_str(&format!("{cind}{} : {} ;\n", a.name, quote(v))),
                AttrValue::Complex(v) => {
                    let q: Vec<String> = v.iter().map(|s| quote(s)).collect();
                    if q.len() > 1 && a.name == "values" {
                        let sep = format!(", \\\n{cind}  ");
                        out.push_str(&format!("{cind}{} ({}) ;\n", a.name, q.join(&sep)));
                    } else {
                        out.push_str(&format!("{cind}{} ({}) ;\n", a.name, q.join(", ")));
                    }
                }
            }
        }
        out.push_str(&format!("{ind}}}\n"));
    }
}

/// `/* text */` on a line of its own at indentation `ind` (a `*/` inside
/// the text is written `* /`; further lines are indented under the first).
fn write_comment(out: &mut String, ind: &str, text: Option<&str>) {
    let Some(t) = text else { return };
    let t = t.replace("*/", "* /");
    let body = t.lines().collect::<Vec<_>>().join(&format!("\n{ind}   "));
    out.push_str(&format!("{ind}/* {body} */\n"));
}

/// Write a value bare when it is a number or a plain identifier, quoted otherwise.
pub fn quote(s: &str) -> String {
    let ident = s.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_') && s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if ident || parse_number(s).is_some() && !s.contains(char::is_whitespace) && !s.contains(',') {
        s.to_string()
    } else {
        format!("\"{}\"", s.replace('"', "\\\""))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn p(text: &str) -> Result<Group> {
        parse_str(text, Path::new("t.lib"))
    }

    #[test]
    fn groups_attributes_and_comments() {
        let g = p("/* head */ library (\"L\") {\n  a : 1.5 ;\n  b : \"x y\";\n  c (1, \"pf\");\n  define(d,pin,string);\n  cell (C) { /* c */ pin (A, B) { direction : input ; } }\n}\n").unwrap();
        assert_eq!(g.kind, "library");
        assert_eq!(g.args, vec!["L"]);
        assert_eq!(g.attr_f64("a").unwrap(), 1.5);
        assert_eq!(g.simple("b").unwrap(), Some("x y"));
        assert_eq!(g.complex("c").unwrap().unwrap(), &["1".to_string(), "pf".to_string()][..]);
        assert_eq!(g.complex("define").unwrap().unwrap().len(), 3);
        let c = g.find_group("cell", "C").unwrap();
        assert_eq!(c.line, 6);
        let pin = c.find_group("pin", "B").unwrap();
        assert_eq!(pin.simple("direction").unwrap(), Some("input"));
    }

    #[test]
    fn missing_semicolons_and_continuations() {
        let g = p("library (L) {\n  a : 2\n  b : x\n  c (1, \\\n  \"pf\")\n  values (\"1, 2\", \\\n    \"3, 4\");\n  s : \"ab\\\ncd\";\n}").unwrap();
        assert_eq!(g.attr_f64("a").unwrap(), 2.0);
        assert_eq!(g.simple("b").unwrap(), Some("x"));
        assert_eq!(g.complex("c").unwrap().unwrap().len(), 2);
        assert_eq!(g.complex("values").unwrap().unwrap(), &["1, 2".to_string(), "3, 4".to_string()][..]);
        assert_eq!(g.simple("s").unwrap(), Some("abcd"));
        let s = g.attrs_named("s").next().unwrap();
        assert_eq!(s.line, 8);
    }

    #[test]
    fn errors_name_line_and_token() {
        let e = p("library (L) {\n  a : 1 ;\n  b = 2 ;\n}").unwrap_err().to_string();
        assert!(e.contains("t.lib:3") && e.contains("`=`"), "{e}");
        let e = p("library (L) {\n  a : ;\n}").unwrap_err().to_string();
        assert!(e.contains("t.lib:2") && e.contains("`;`"), "{e}");
        let e = p("library (L) {\n  cell (X) {\n").unwrap_err().to_string();
        assert!(e.contains("end of file") && e.contains("cell (X)"), "{e}");
        let e = p("library (L) {\n /* open\n}").unwrap_err().to_string();
        assert!(e.contains("t.lib:2") && e.contains("comment"), "{e}");
        let e = p("library (L) {\n s : \"open ;\n}").unwrap_err().to_string();
        assert!(e.contains("t.lib:2") && e.contains("never closed"), "{e}");
        let e = p("library (L) { }\n extra : 1 ;").unwrap_err().to_string();
        assert!(e.contains("t.lib:2") && e.contains("`extra`"), "{e}");
        let e = p("library (L) {\n a (1,,2) ;\n}").unwrap_err().to_string();
        assert!(e.contains("t.lib:2") && e.contains("empty argument"), "{e}");
    }

    #[test]
    fn attribute_helpers_fail_with_names() {
        let g = p("library (L) {\n  a : abc ;\n  b : 1 ;\n  b : 2 ;\n  c (1) ;\n}").unwrap();
        let e = g.attr_f64("a").unwrap_err().to_string();
        assert!(e.contains("t.lib") && e.contains("`a`") && e.contains("abc"), "{e}");
        let e = g.attr_f64("b").unwrap_err().to_string();
        assert!(e.contains("2 times"), "{e}");
        let e = g.attr_f64("zz").unwrap_err().to_string();
        assert!(e.contains("`zz`") && e.contains("missing"), "{e}");
        assert!(g.simple("c").is_err());
    }

    #[test]
    fn numbers() {
        assert_eq!(parse_number(" 1.5e-3 "), Some(1.5e-3));
        assert_eq!(parse_number("-2"), Some(-2.0));
        assert_eq!(parse_number("inf"), None);
        assert_eq!(parse_number("NaN"), None);
        assert_eq!(parse_number("1ns"), None);
        assert_eq!(parse_number_list("0.01, 0.26,0.51"), Some(vec![0.01, 0.26, 0.51]));
        assert_eq!(parse_number_list("0.01, x"), None);
        assert_eq!(parse_number_list(""), None);
    }

    #[test]
    fn to_text_round_trip() {
        let src = "library (L) {\n  a : 1.5 ;\n  op (X) { v : 1 ; }\n  d : X ;\n  u (1, \"pf\");\n  cell (\"C\") { pin (\"DM[2]\") { when : \"!A & DM[2]\" ; values (\"1, 2\", \"3, 4\"); } }\n}\n";
        let g = p(src).unwrap();
        let text = g.to_text();
        let h = parse_str(&text, Path::new("u.lib")).unwrap();
        assert!(g.content_eq(&h), "{text}");
        // order preserved: `d` printed after group `op`
        assert!(text.find("op (X)").unwrap() < text.find("d : X").unwrap(), "{text}");
        assert!(text.contains("pin (\"DM[2]\")"), "{text}");
    }

    /// Comments are skipped by the reader; one standing right before an
    /// attribute or group is kept on it and printed before it again; a
    /// quoted simple value stays quoted when printed.
    #[test]
    fn comments_are_skipped_kept_on_their_entry_and_printed_back() {
        let src = "/* head */\nlibrary (L) {\n  /* note a */\n  a : 1 ;\n  /* one */ /* two */\n  g (x) { b : \"OE_N\" ; d : OE_N ; }\n  c : /* mid */ 2 ; /* trailing */\n}\n";
        let g = p(src).unwrap();
        assert_eq!(g.comment.as_deref(), Some("head"));
        assert_eq!(g.attr_f64("a").unwrap(), 1.0);
        assert_eq!(g.attr_f64("c").unwrap(), 2.0);
        assert_eq!(g.single_attr("a").unwrap().unwrap().comment.as_deref(), Some("note a"));
        assert_eq!(g.single_attr("c").unwrap().unwrap().comment, None, "a comment inside a statement belongs to no entry");
        let sub = g.find_group("g", "x").unwrap();
        assert_eq!(sub.comment.as_deref(), Some("one\ntwo"));
        assert!(sub.single_attr("b").unwrap().unwrap().quoted);
        assert!(!sub.single_attr("d").unwrap().unwrap().quoted);
        assert_eq!(sub.simple("b").unwrap(), Some("OE_N"));
        let text = g.to_text();
        assert!(text.contains("  /* note a */\n  a : 1 ;"), "{text}");
        assert!(text.contains("  /* one\n     two */\n  g (x) {"), "{text}");
        assert!(text.contains("b : \"OE_N\" ;") && text.contains("d : OE_N ;"), "{text}");
        assert!(!text.contains("mid") && !text.contains("trailing"), "{text}");
        let h = parse_str(&text, Path::new("u.lib")).unwrap();
        assert!(g.content_eq(&h));
        assert_eq!(h.single_attr("a").unwrap().unwrap().comment.as_deref(), Some("note a"));
        assert_eq!(h.to_text(), text);
        // a `*/` inside a note is broken so that it cannot end the comment
        let mut k = Group::new("library", vec!["L".into()], 1, Source::new("k.lib"));
        k.push_quoted("t", "OE_N", 2);
        k.attrs[0].comment = Some("ends */ early".into());
        let text = k.to_text();
        assert!(text.contains("/* ends * / early */\n  t : \"OE_N\" ;"), "{text}");
        assert_eq!(parse_str(&text, Path::new("k.lib")).unwrap().simple("t").unwrap(), Some("OE_N"));
    }

    #[test]
    fn quoting() {
        assert_eq!(quote("input"), "input");
        assert_eq!(quote("1.5"), "1.5");
        assert_eq!(quote("-1e-3"), "-1e-3");
        assert_eq!(quote("1ns"), "\"1ns\"");
        assert_eq!(quote("DM[2]"), "\"DM[2]\"");
        assert_eq!(quote("1, 2"), "\"1, 2\"");
        assert_eq!(quote(""), "\"\"");
    }
}
